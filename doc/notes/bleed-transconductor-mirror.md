# Quad transconductors on a bias mirror

The bench quad held its transconductors at exactly 1.000 mA through a behavioural servo (an ideal copy of their drain voltage and an ideal amplifier on the mirror gate). About a fifth of any transconductor current error reaches the bleed, so the bleed row did not cover a mixer whose bias is set the usual way.

The transconductors now take their gate from a diode-connected finger of their own geometry (w=5u l=0.5u, one eighth of each), fed from a 125 uA bench reference current with a 1 MOhm source impedance, as IREF is, through a 10 kOhm feed onto 1 pF at each rf input. The finger and both transconductors are separate instances, so each draws its own mismatch. The finger's drain sits at its gate voltage while the transconductors sit at the switch sources, 0.44 V at ss_hot and 0.77 V at ff_cold, so channel-length modulation moves their current over corners, as it would in a mixer biased this way.

The loop assumes 1.0 mA a side. Its replica in vco_cmloop carries a fifth of one transconductor, 200 uA from four tail units, and no pin carries or states the transconductor current.

## Runs

`signoff sim signoff/vco4488.toml bleed --corner C --samples 12`, every block extracted, the bench with its window from 310 ns. The figures before are the servo's, from the final CI run (ss_cold) and from one run of the old bench here (ff_cold).

| Corner | Transconductor current, nominal | Over the 12 samples | Bleed error over the 12 samples | Worst before |
|---|---|---|---|---|
| tt | 1.011 mA | 0.993 to 1.030 mA | 0.45 to 3.86 % | |
| ss_cold | 0.948 mA | 0.928 to 0.971 mA | 0.49 to 7.39 % | 6.43 % |
| ss_hot | 0.951 mA | 0.934 to 0.966 mA | 1.81 to 6.53 % | |
| ff_cold | 1.076 mA | 1.054 to 1.100 mA | 0.26 to 6.65 % | 4.62 % |

The row holds at every corner, at worst 7.39 % at ss_cold (sample 12). The bleed_swing row's bench at tt reads 0.17, 0.11 and 0.05 % at tail codes 0, 8 and 15.

The nominal bleed error moves from 0.85 to 2.98 % at ff_cold for +7.6 % of transconductor current, and from 2.57 to 3.65 % at ss_hot for -4.9 %, which is 0.22 to 0.28 points of bleed error for each per cent of transconductor current, in the sense that adds to the corner's own error (servo against mirror, nominal devices). From the worst sample of each corner, the row would still hold with the transconductors about 10 % below their present current at ss_cold (near 0.85 mA) and about 12 % above it at ff_cold (near 1.2 mA). The loop therefore holds the row for a mixer whose transconductors carry 1.0 mA within about -15 % and +20 % over the corners, and the bench mirror spans 0.93 to 1.10 mA of that.
