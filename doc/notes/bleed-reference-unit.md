# Bleed reference unit

The bleed row missed at 10.05 % at ff_cold (sample 2, every block extracted). Two threshold draws held nearly all of the spread. The operating points with EN low were taken at 12 ff_cold samples, and each instance's delvto and factuo, and each resistor's nsmm, was set back to nominal in turn. The loop's reference unit xmref (w=8u l=0.5u ng=2, 1.95 mV sigma, 0.8 % of bleed current per mV) gave 2.0 % rms over the 12 samples, and the tail's reference-branch unit xmr (w=4u l=0.5u) gave 1.8 %. Every other device, the resistors and the quad together gave under 0.5 % rms. The quad bench's transconductor mirror error (+2.4 % at ff_cold) was a separate systematic and was fixed in the bench.

The reference branch of vco_cmloop now runs eight units (400 uA) in place of two, through a quarter of the replica's resistance, so the drop stays 0.6 V and the threshold term of xmref halves. The unit stays exactly the tail's (4u finger, l=0.5u). A longer unit at the same W/L (16u/1u) moved the mean bleed current by +35 %, because the mirror ratio to the tail's unit then changes over corners. The layout places the branch in four segments of two fingers, common-centroid with the replica's two, and the loop draws 0.36 mW more.

The quarter resistance was first one line at four times the width (w=4u, same lengths). The kit's rppd model widens every resistor by a fixed amount, so that line came out at 1508 Ohm against 5980 Ohm for the w=1u line (typical, no mismatch), a ratio of 0.2522, and the bleed current sat about 0.9 % high at every corner. Each part is now four parallel strips of the replica's exact geometry (xrreft1 to xrreft4 at w=1u l=15.24u, xrrefb1 to xrrefb4 at w=1u l=7.49u). An operating point of the two lines alone gives 1494.9 Ohm against 5979.7 Ohm at typical, a ratio of 0.2500, and the ratio reads 0.2500 at the bcs and wcs resistor corners too. A width bias of the wafer now moves both lines alike.

The five lines stand right of the current sources at a pitch of 1.8 um, the bleed line in the middle with two reference strips below and two above, each with its upper part on VDD at the left, its tap in the middle and its lower part to the right. Every VDD end is on one Metal4 column. The reference taps are joined by a Metal4 column that rises to ft beside the rt link, and the reference ends by one right of the replica's end column. The loop grew from 4755 to 5189 um2 with the wider current source rows, and the strips fit in the same outline.

## Results

Every run is `signoff sim` with every block extracted. The EN-low figures come from a scratch configuration that includes the models configuration and adds the bleed_idle bench, 12 fixed-seed samples a corner. Sigma is that of the bleed current of one quad half (500 uA nominal), and the mean is over both halves. The first table compares two units against eight, both with the w=4u line.

| Corner | Sigma, two units | Worst, two units | Sigma, eight units | Worst, eight units | Mean, eight units |
|---|---|---|---|---|---|
| tt | 14.1 uA | 5.17 % | 9.7 uA | 3.54 % | 498.8 uA |
| ss_cold | 17.5 uA | 7.27 % | 12.5 uA | 5.60 % | 492.2 uA |
| ss_hot | 10.9 uA | 6.10 % | 7.2 uA | 4.28 % | 490.2 uA |
| ff_cold | 18 uA | 6.20 % | 12.7 uA | 5.60 % | 504.2 uA |

With the four strips the same bench reads as follows (run folders idle_ff_cold and idle_ss_cold).

| EN-low bench, 12 samples, strips | Sigma | Mean | Worst | Worst sample |
|---|---|---|---|---|
| ff_cold | 12.9 uA | 499.8 uA | 4.72 % | 3 |
| ss_cold | 12.7 uA | 487.9 uA | 6.85 % | 12 |

Without mismatch the EN-low bench read 1.60 % at ff_cold and 0.77 % at ss_cold with the w=4u line. With the strips it reads 0.73 % (503.7 uA) at ff_cold and 2.35 % (488.2 uA) at ss_hot (run folders idle_nom_ff_cold and idle_nom_ss_hot). The strips move every corner down by about 0.9 %, so ff_cold is now centred and the slow corners sit further below 500 uA.

| Oscillating bleed bench, 12 samples | Sigma | Mean | Worst | Worst sample |
|---|---|---|---|---|
| ff_cold, eight units, w=4u line, 4 ps step | 12.1 uA | | 5.46 % | 3 |
| ss_cold, eight units, w=4u line, 4 ps step | 11.9 uA | | 5.08 % | 12 |
| ff_cold, strips, 6 ps step (run folder bleed_ff_cold) | 12.1 uA | 500.5 uA | 4.63 % | 3 |
| ss_hot, strips, 6 ps step (run folder bleed_ss_hot) | 7.3 uA | 485.0 uA | 5.73 % | 12 |
| ss_cold, strips, 6 ps step (run folder bleed_ss_cold) | 12.1 uA | 489.1 uA | 6.40 % | 12 |

The slow corners' low mean (-3.0 % at ss_hot) is now the largest systematic term. The tail's unit xmr is expected to be the largest random term. It was not changed.

The loop break (cmloop bench) is still met with margin at both ends of the bias node's range. The tt and ff_cold rows are with the strips (run folders cmloop_tt and cmloop_ff_cold), and the ss rows with the w=4u line.

| Corner | Gain | Phase margin | Crossover |
|---|---|---|---|
| tt | 46.0 dB | 69.3 deg | 4.2 MHz |
| ss_cold | 48.6 dB | 64.7 deg | 5.4 MHz |
| ss_hot | 43.7 dB | 71.5 deg | 3.0 MHz |
| ff_cold | 47.5 dB | 65.4 deg | 6.5 MHz |

With the strips the loop's own configuration ends SIGNOFF OPEN with DRC and its extraction met and only its LVS row open, as before. Its block bench holds the bleed drop within 0.064 % (tt), 0.203 % (ss_hot) and 0.109 % (ff_cold) of the reference drop.

At tt, CAP 4, TAIL 8 and 0.6 V, the function bench gave 4435.1 MHz and 0.874 Vppd at the quad's gates with the w=4u line. A scratch copy of that bench which averages the supply currents over 30 to 40 ns, counted as in the trim bench (VDD pin and every bench reference), gave 9.92 mW, and 9.56 mW with the previous loop. Neither that bench nor the trim bench was run with the strips.
