# Bench CPU time

Each bench of the two project configurations was run once under `/usr/bin/time` with `signoff sim` on one core, the core, the bank, the tail and the buffer extracted and the loop on its schematic. The benches of `signoff/vco4488.toml` ran at tt and those of `signoff/vco4488_crossings.toml` at ss, bcs, -40 C, 1.08 V. The command benches ran their simulations one at a time (`BENCH_WORKERS=1`), which leaves their CPU time unchanged. Runs per CI are the corners times the samples of the rows that read the bench. The CPU time of one run moves by 10 to 15 % between repeats on the shared machine, and by up to 1.4 times between corners (bleed takes 175 s at ff_cold and about 80 s at ss_hot).

| Bench | Runs per CI | CPU-s a run, before | CPU-s a run, after | CPU-min per CI, before | CPU-min per CI, after |
|---|---|---|---|---|---|
| bleed | 48 | 129 | 125 | 103.0 | 100.0 |
| trim | 4 | 768 | 505 | 51.2 | 33.7 |
| ripple | 48 | 50.4 | 14.5 | 40.3 | 11.6 |
| pn | 4 | 368 | 368 | 24.5 | 24.5 |
| bleed_swing | 1 | 458 | 347 | 7.6 | 5.8 |
| stress | 4 | 65.2 | 65.2 | 4.3 | 4.3 |
| function | 4 | 32.4 | 32.4 | 2.2 | 2.2 |
| pair | 4 | 9.2 | 9.2 | 0.6 | 0.6 |
| cmloop | 4 | 4.4 | 4.4 | 0.3 | 0.3 |
| inductor | 1 | 1.7 | 1.7 | 0.0 | 0.0 |
| crossings: pushing | 5 | 77.0 | 73 | 6.4 | 6.1 |
| crossings: stress | 5 | 63.9 | 63.9 | 5.3 | 5.3 |
| crossings: ripple | 5 | 64.6 | 34.4 | 5.4 | 2.9 |
| crossings: function | 5 | 42.3 | 42.3 | 3.5 | 3.5 |
| crossings: bleed_idle, cmloop, buffer | 15 | 7.2, 3.9, 3.9 | the same | 1.3 | 1.3 |
| total | | | | 256 | 202 |

The bleed figure after is its run scaled by the shorter stop (146 ns against 150 ns). A repeat at tt read 108 s a run, which is the machine's spread. The pushing figure after is scaled in the same way, and its repeat at ff, wcs, 85 C, 1.08 V read 52.2 s against 50.6 s for the old deck there. The crossing ripple took 53.1 s before and 18.2 s after at ff, wcs, 85 C, 1.08 V.

## Changes

The ripple bench holds one tank in place of two. VTUNE carries no DC current, so the 0 Ohm case is the same tank with its VTUNE resistor set to 1 mOhm between the two AC runs, and the two tuning transients simulate one circuit instead of two. Each sample now reads both source ends on the same mismatch draw, where the two copies had drawn apart. Its tuning transients stop at 14.5 ns, because their 20 cycles end by 13.9 ns at the slowest crossing.

The trim bench reads its tail currents with the 4 ps step of the decks, stops each run 0.2 ns after its last window in place of 3 ns (stepped runs) or 4.8 ns (supply runs), and stops the 0.1 mV start-up run at 20 ns. Every frequency keeps the 2 ps step and the supply runs keep one window and one step.

The bleed_swing bench takes its EN-low case from a 40 ns run with a 40 ps step, as the bleed_idle bench does, because nothing moves with EN low. The bleed bench stops at 146 ns, after its 40 cycles from 135 ns. The pushing bench stops at 30.5 ns, because its 40 cycles from 20 ns end by 29.6 ns at the slowest crossing.

## Figures before and after

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| ripple, ff_cold, samples 1 and 2 | share, 100 Ohm | 0.015468 to 0.015771 | the same |
| | share, 0 Ohm | 0.017544 to 0.017608 | 0.017311 to 0.017704 |
| | tuning slope | 882.5 to 888.9 MHz/V | 882.6 to 885.8 MHz/V |
| | MHz/V, 100 and 0 Ohm, worst | 14.02 and 15.65 | 13.92 and 15.68 |
| ripple, tt, samples 1 and 2 | share, 0 Ohm | 0.015388 to 0.015433 | 0.015214 to 0.015507 |
| | tuning slope | 749.7 to 751.5 MHz/V | 753.0 to 753.1 MHz/V |
| ripple, ss, bcs, -40 C, 1.08 V | share, 100 and 0 Ohm | 0.01585 and 0.018019 | the same |
| | tuning slope | 929.4 MHz/V | 930.0 MHz/V |
| ripple, ff, wcs, 85 C, 1.08 V | share, 100 and 0 Ohm | 0.012851 and 0.01317 | the same |
| | tuning slope | 574.70 MHz/V | 574.67 MHz/V |
| trim, tt | every figure but the tail readings | | the same |
| | tail readings | 6.40558 to 8.37771 mA | within 0.0072 mA (0.09 %) of before, code 8 at 7.45347 against 7.45342 |
| tail readings alone, at the cap code of each corner | chosen tail code, ss_cold, ss_hot, ff_cold | 10, 10, 6 | the same, readings within 0.011 mA |
| bleed, tt, samples 1 and 2 | bleed_error_pct | 0.66414 to 2.8563 | the same |
| bleed_swing, tt | bleed_error_pct | 1.0092 | the same, and 0.68612 with EN low as before |
| pushing, ff, wcs, 85 C, 1.08 V | pushing_mhz_per_v | 1.0282 | the same |

At every locked corner each reading lies at least 0.035 mA from 7.4 mA, three times the largest change. The tuning slope of the ripple bench moved by up to 0.4 % at tt, most likely because the time step of the old deck followed both copies, whose frequencies differ by their mismatch. Its sample-to-sample spread fell from 1.3 to 0.07 MHz/V.

## What was tried and left

The phase-noise bench spends most of its time in eight 30 ns transients with a 2 ps step. With the decks' 4 ps step it took 201 s in place of 323 s at ss_cold, but the figure moved from -108.92 to -108.70 dBc/Hz and the tail slope from 13.4 to 18.1 MHz/mA, because the slopes are differences of a few MHz between runs and the step's error does not cancel between them. At tt the figure moved by 0.08 dB and the section slopes by 2 to 5 %. The bench keeps 2 ps.

A larger step does not help the decks. The function bench at tt took 34 s with a 4 ps step, 68 s with 2 ps, 44 s with 5 ps and 48 s with 8 ps, because the step is then limited by the truncation error and rejected steps. Its frequency read 4449.4, 4435.2, 4427.2 and 4425.4 MHz at 2, 4, 5 and 8 ps, which is why every frequency that a figure compares is read with one step. KLU took 68 s and read the LO 10 % higher than the default solver, so the default stays.

The bleed row is about half of the CPU time left, and its 135 ns window is set by the common-mode loop (see the note on bleed settling after enable). Starting the loop with EN high does not shorten it.

## Bleed step

The bleed and bleed_swing benches read a mean current over 40 LO cycles, which needs far less of the time step than a frequency does. Their EN-high runs now take an 8 ps step at the default relative tolerance (1e-3). Single nominal runs with every block extracted (`signoff sim`, quad bench with its reference finger at the transconductors' drain voltage) read as follows.

| Step, reltol | ff_cold error | ff_cold CPU | ss_hot error | ss_hot CPU |
|---|---|---|---|---|
| 4 ps, 1e-4 (before) | 0.8599 % | 184 s | 2.5853 % | 141 s |
| 4 ps, 1e-3 | 0.8646 % | 145 s | 2.5852 % | 142 s |
| 6 ps, 1e-3 | 0.8578 % | 81 s | 2.5751 % | 75 s |
| 8 ps, 1e-3 (now) | 0.8443 % | 67 s | 2.5609 % | 60 s |

At 4 ps the run is held by the step, not the tolerance. The 8 ps step moves the error by under 0.03 points, a fifth of what the window's settling leaves at ss_hot, and cuts the bench's CPU time to 37 % at ff_cold and 43 % at ss_hot. The LO swing that the bench also prints reads 1.5 % low at 8 ps, and no row takes it from this bench. A first step to 6 ps ran in one clean-clone CI run (35 min 4 s in all).

The bleed_swing row takes the bleed bench at each tail code (`at = {tail = [0, 8, 15]}`) and the bleed_en_low row the bleed_idle bench, both at tt, because the sweep's own deck ran its three long transients one after another, alone for about four minutes at the end of the sign-off run. The clean-clone run below had the sweep as one deck a tail code with its EN-low case in each, which read the same figures (0.43 to 0.53 %). The configurations other than `signoff/vco4488.toml` run at a lower priority in `make signoff` (nice 10), because that configuration is the longest and the others can fill the cores that its last runs leave idle.

With the 8 ps step, the split sweep and the lower priority, the clean-clone run took 33 min 3 s in all, with the spec check of `signoff/vco4488.toml` at 1694 s and its faults at 238 s, against 35 min 4 s, 1807 s and 242 s with the 6 ps step. The bleed row read 6.43 % at worst against 6.40 %. Most of what is left runs while every core is busy. The command benches (trim, pn and model at four corners) hold the cores for the first 16 minutes with up to three simulations each, the bleed runs follow, and the faults rerun the model bench at every corner for 4 minutes. Under full load one bleed run takes about twice its time alone, so the machine gives about five cores' worth of throughput, and the run shortens only with less simulation.

With the sweep on the bleed and bleed_idle benches, the next clean-clone run (commit 1a2c9bb) took 27 min 24 s in all, with the spec check of `signoff/vco4488.toml` at 1363 s and its faults at 240 s, and every figure of that configuration the same as before. Part of the 6 minutes it gained is the sweep's runs joining the bleed runs, and part is the machine, whose runs of the same work have differed by 10 % before.

The CPU ledger of the later change that judged every row over the whole operating range is in doc/notes/ci-cpu-ledger.md.
