# Phase noise over the tuning range

The phase-noise bench ran at CAP 4, TAIL 8 and VTUNE 0.6 V only, where the tuning slope is at its smallest. At ss_hot and VTUNE 0.4 V the estimate is -105.3 dBc/Hz against -109.3 dBc/Hz at 0.6 V, because the FM terms of the varactor gate and well resistors (Rg -109.0, Rt -109.5 dBc/Hz) follow the low section's slope, 826 MHz/V there. The stretch row is then not met over the range.

The bench now runs at the codes that the production trim picks at the corner, at two tuning points: 0.6 V and the steepest point of the tuning curve between 0.2 and 1.0 V. It reports the worse point as `pn_1mhz_dbc_hz` with its tuning voltage as `pn_vtune_v`, and each term at both points under the prefixes `mid_` (0.6 V) and `steep_`.

The codes come from the trim bench's own stepped readings, with its deck, windows and pick rules, but stepped only as far as the picks need (capacitor codes 0 to 5, tail codes 0 to 9). A reading depends only on the codes stepped before it, so the shorter runs read what the trim bench reads. The capacitor readings must fall with the code, so once one lies below 4488 MHz no later code can be nearer. Where code 5 still reads above 4488 MHz, or no tail code up to 9 reaches 7.4 mA, the bench steps every code.

The steepest point comes from the oscillating tank's tuning curve at the trimmed codes, read at every 0.1 V of VTUNE from 0.2 to 1.0 V in short transients (4 ps step, frequency over 8 to 14 ns). The grid point with the largest slope is taken, from centred differences inside the grid and one-sided ones at its ends. The bench then runs the full set of transients there, and fails if the curve's slope at that point differs from the point's own slope by more than 25 %. Both are printed (`steep_curve_mhz_per_v` and `steep_kvco_mhz_per_v`).

A first cut took the steepest point from a small-signal sweep of the tank's resonance against VTUNE, pair off. The small-signal curve is far steeper and narrower than the oscillating tank's, because the swing averages the varactor's C-V step. At ss_cold it put the steepest point at 0.45 V (2074 MHz/V small-signal), where the transistors gave 707 MHz/V against 810 MHz/V at 0.6 V, and the bench stopped on its own check (`signoff sim signoff/vco4488.toml pn --corner ss_cold`, extracted).

Each transient of the two points now starts from a 30 mV kick and reads 8 to 16 ns, in place of a 1 mV kick and 15 to 30 ns, and the 2 ps step stays. At ss_hot the frequency of the old bench's runs was steady within 0.1 MHz in 2 ns windows from 10 to 28 ns, and the swing within 1 %. The section slopes stay centred differences. A first cut took each injection one way only, which moved the up section's slope at 0.6 V from -52.7 to -9.2 MHz/V (ss_hot), so it was dropped.

## Results

`signoff sim signoff/vco4488.toml pn --corner C`, every block extracted, nominal devices. The codes are those that the trim bench picks, and the slopes are the transistors' over VTUNE +/- 0.05 V.

| Corner | CAP, TAIL | Steepest point | At 0.6 V | At the steepest point | Rg, Rt there | Slope at 0.6 V and there | CPU |
|---|---|---|---|---|---|---|---|
| tt | 3, 6 | 0.4 V | -109.56 dBc/Hz | -105.91 dBc/Hz | -109.49, -109.80 dBc/Hz | 607, 897 MHz/V | 563 s |
| ss_cold | 3, 8 | 0.6 V | -108.42 dBc/Hz | the same | -112.72, -111.42 dBc/Hz | 812 MHz/V | 371 s |
| ss_hot | 3, 8 | 0.4 V | -108.78 dBc/Hz | -105.07 dBc/Hz | -108.65, -109.17 dBc/Hz | 538, 839 MHz/V | 558 s |
| ff_cold | 4, 4 | 0.4 V | -111.26 dBc/Hz | -107.37 dBc/Hz | -110.97, -111.07 dBc/Hz | 631, 928 MHz/V | 553 s |

The binding -102 dBc/Hz holds at every corner with 3 dB to spare at ss_hot. The stretch -108 dBc/Hz is met only at ss_cold, where the oscillating tank's curve is steepest at 0.6 V. The bench took 397 CPU-s at ss_hot before these changes (one run on the same machine in the same sitting, one simulation at a time), so it now costs 1.4 times that where the steepest point lies away from 0.6 V. Every CPU time here is one run beside other work on the machine and moves by 10 to 15 % between repeats.
