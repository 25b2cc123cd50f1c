# Bleed reference unit

The bleed row missed at 10.05 % at ff_cold (sample 2, every block extracted). Two threshold draws held nearly all of the spread. The operating points with EN low were taken at 12 ff_cold samples, and each instance's delvto and factuo, and each resistor's nsmm, was set back to nominal in turn. The loop's reference unit xmref (w=8u l=0.5u ng=2, 1.95 mV sigma, 0.8 % of bleed current per mV) gave 2.0 % rms over the 12 samples, and the tail's reference-branch unit xmr (w=4u l=0.5u) gave 1.8 %. Every other device, the resistors and the quad together gave under 0.5 % rms. The quad bench's transconductor mirror error (+2.4 % at ff_cold) was a separate systematic and was fixed in the bench.

The reference branch of vco_cmloop now runs eight units (400 uA) in place of two, with its line at four times the width (w=4u, same lengths), so the drop stays 0.6 V and the threshold term of xmref halves. The unit stays exactly the tail's (4u finger, l=0.5u). A longer unit at the same W/L (16u/1u) moved the mean bleed current by +35 %, because the mirror ratio to the tail's unit then changes over corners. The layout places the branch in four segments of two fingers, common-centroid with the replica's two, and the loop draws 0.36 mW more.

The kit's rppd model widens every resistor by a fixed amount, so the w=4u line is not exactly a quarter of the w=1u line. An operating point of the two lines alone (typical, no mismatch) gives 1508 Ohm against 5980 Ohm, a ratio of 0.2522, and the bleed current is raised by about 0.9 % at every corner. Four parallel w=1u strips would remove that offset and follow any width bias of the wafer.

## Results

Every run is `signoff sim` with every block extracted. The EN-low figures come from a scratch configuration that includes the models configuration and adds the bleed_idle bench, 12 fixed-seed samples a corner. Sigma is that of the bleed current of one quad half (500 uA nominal).

| Corner | Sigma before | Worst before | Sigma after | Worst after | Mean after |
|---|---|---|---|---|---|
| tt | 14.1 uA | 5.17 % | 9.7 uA | 3.54 % | 498.8 uA |
| ss_cold | 17.5 uA | 7.27 % | 12.5 uA | 5.60 % | 492.2 uA |
| ss_hot | 10.9 uA | 6.10 % | 7.2 uA | 4.28 % | 490.2 uA |
| ff_cold | 18 uA | 6.20 % | 12.7 uA | 5.60 % | 504.2 uA |

Without mismatch the EN-low bench reads 1.60 % at ff_cold and 0.77 % at ss_cold.

| Oscillating bleed bench, 12 samples | Sigma | Worst | Worst sample |
|---|---|---|---|
| ff_cold, after | 12.1 uA | 5.46 % | 3 |
| ss_cold, after | 11.9 uA | 5.08 % | 12 |

The tail's unit xmr is expected to be the largest term now. It was not changed.

The loop break (cmloop bench) is still met with margin at both ends of the bias node's range.

| Corner | Gain | Phase margin | Crossover |
|---|---|---|---|
| tt | 46.1 dB | 69.3 deg | 4.2 MHz |
| ss_cold | 48.6 dB | 64.7 deg | 5.4 MHz |
| ss_hot | 43.7 dB | 71.5 deg | 3.0 MHz |
| ff_cold | 47.8 dB | 65.4 deg | 6.5 MHz |

At tt, CAP 4, TAIL 8 and 0.6 V, the function bench gives 4435.1 MHz and 0.874 Vppd at the quad's gates. A scratch copy of that bench which averages the supply currents over 30 to 40 ns, counted as in the trim bench (VDD pin and every bench reference), gives 9.92 mW, and 9.56 mW with the previous loop. The trim bench itself was not run.

The drawn loop grows from 4755 to 5189 um2, because the resistor lines move right of the wider current source rows.
