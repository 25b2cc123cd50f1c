# CI CPU ledger

This ledger compares the sign-off's CPU time before and after the change that judged every row over the whole operating range, measured on one 8-core developer machine on 2026-12-21 in one sitting. "Before" is main at commit 6ebaab3, "after" is the change's last commit.

## Whole runs

Each is one clean-clone `.ci/run` (`/usr/bin/time`, user plus system time of every process).

| Run | Wall time | CPU time | Exit |
|---|---|---|---|
| before, 6ebaab3 | 54 min 2 s | 11725 s (user 11609, system 116) | 2 |
| after, 27fdf09 | 28 min 36 s | 10493 s (user 10397, system 96) | 0 |

The run after took 0.89 of the CPU time before. Two earlier clean-clone runs of this change, at 19e9c29 and d20f018, took 10000 s and 11078 s and exited 2 (a bleed draw with no operating point, then a model deck that stopped on its first step), so the same work moves by about 10 % between runs. The run before exited 2, because its crossing configuration ran at nice 10 beside the models configuration and five of its runs (pushing at four crossings, stress at one) reached their 30-minute limit. The killed runs had taken part of their CPU time, so a whole run before would have cost a little more. Three other jobs shared the machine during that run, about two cores' worth. The run after had the machine to itself.

## Benches

Each bench ran once with `signoff sim -j 1 --samples 0` and `BENCH_WORKERS=1`, one simulation at a time, two benches at once on the machine, every block extracted. The configurations' benches ran at tt and the crossing configuration's at ff, wcs passives, 85 C, 1.08 V. The CPU time of one run moves by 10 to 30 % between repeats on a shared machine. Runs per CI count the corners and samples of the rows that read the bench, and the faults' reruns.

| Bench | Runs per CI, before | Runs per CI, after | CPU-s a run, before | CPU-s a run, after |
|---|---|---|---|---|
| trim | 4 | 4 | 619 | 659 |
| pn | 4 | 4 | 440 | 705 |
| model | 8 (4 and the well-return fault at every corner) | 5 (4 and the fault at tt) | 257 | 222 |
| bleed | 51 | 51 | 57 | 38 to 47 (82 before the window was made to depend on settling) |
| ripple | 48 | 48 | 25 | 26 |
| stress | 4 | 4 | 67 | 91 |
| function | 5 | 5 | 37 | 49 |
| pair, cmloop, bleed_idle, inductor | 4, 4, 1, 1 | the same | 15, 10, 15, 2 | 13, 7, 14, 1 |
| crossings: pushing | 5 | 5 | 94 | 86 |
| crossings: stress | 5 | 5 | 75 | 66 |
| crossings: function | 5 | 5 | 44 | 38 |
| crossings: ripple, cmloop, bleed_idle, buffer | 5 each | 5 each | 25, 9, 15, 5 | 26, 7, 13, 5 |
| crossing ss, bcs, -40 C, 1.32 V: stress, function | none | 1 each | | 103, about 45 |

The ripple figure is the crossing's, because every ripple row of the models configuration has mismatch samples. The bleed figure after is the mean over one corner's 12 samples and three tail codes with the bench's adaptive window (38 CPU-s at ss_hot, 47 at ff_cold, doc/notes/bleed-window-settling.md). The stress bench reads every terminal pair now, at about the same cost.

## What moved

- The phase-noise bench finds the trimmed codes from the trim bench's own readings, locates the steepest point of the oscillating tank's tuning curve and runs its transients there as well as at 0.6 V, 1.6 times its former CPU time.
- The bleed bench's quad transconductors take a real bias mirror, and its window waits for the loop's settling only in the draws that need it.
- The well-return fault reruns the model bench at tt only, because its row runs at tt.
- The block configurations and the crossings take one core each, or the cores that the blocks leave, and the models configuration takes every core after them.

The aim of 0.8 of the CPU time before is missed. The levers left are the loop's rail with EN low, which makes the bleed settle about 300 ns after the enable edge in some draws, and the phase-noise bench's own trim readings, about 140 CPU-s a run, which the trim bench already takes at the same corner.
