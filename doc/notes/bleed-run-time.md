# Bleed run time

The bleed row is about half of the sign-off's CPU time, 48 runs that each simulate the whole circuit for 146 ns, because the common-mode loop needs about 135 ns after the EN edge to move its bias node from the EN-low level to its level under LO swing (see the note on bleed settling after enable). That window was also not settled at ss_hot. With the quad's transconductors on their mirror, a 300 ns run (gear, 8 ps, window of 40 cycles from 250 ns, nominal, every block extracted) gives 2.985 % at ff_cold and 3.616 % at ss_hot, where the 135 ns window read 3.000 % and 3.846 %. At ss_hot LOBIAS approaches its settled level of 0.800 V with a 40 ns time constant after its slew, and the bleed moves 0.13 points per mV of it.

The run now takes trapezoidal steps of up to 20 ps at the default relative tolerance, which read within 0.03 points of gear at 8 ps in about half the CPU time, and reads 40 cycles from 310 ns. A window from 170 ns read within 0.06 points of the settled error at both corners (42 CPU-s at ff_cold and 32 CPU-s at ss_hot, against 78 and 71 CPU-s for the bench before, with servo-held transconductors, gear at 8 ps and the window from 135 ns). The bleed row then met a mismatch draw at ss_hot whose loop leaves its rail only about 120 ns after the enable edge (see the note on the loop output on its rail with EN low), and that draw needs the window from 310 ns. The time that the trapezoidal steps saved went into that window, so the run costs 61 CPU-s at ff_cold and 51 CPU-s at ss_hot (averaged over the 13 runs of each corner's row), 78 % and 72 % of the bench before. It reads 2.880 % at ff_cold and 3.653 % at ss_hot, 0.105 points under and 0.037 points over the settled error. The LO swing that the bench also prints reads 1.2 % low at ff_cold, and no row takes it from this bench.

| Deck, nominal | ff_cold error | ff_cold LO | ff_cold CPU | ss_hot error | ss_hot LO | ss_hot CPU |
|---|---|---|---|---|---|---|
| gear 8 ps, 300 ns, window from 250 ns | 2.985 % | 0.907 V | 112 s | 3.616 % | 0.792 V | 111 s |
| gear 8 ps, window from 135 ns | 3.000 % | 0.907 V | 71 s | 3.846 % | 0.792 V | 49 s |
| gear 12 ps, window from 135 ns | 2.973 % | 0.899 V | 52 s | 3.834 % | 0.757 V | 36 s |
| trapezoidal 16 ps, window from 135 ns | 3.025 % | 0.910 V | 40 s | 3.873 % | 0.801 V | 35 s |
| trapezoidal 20 ps, window from 135 ns | 2.995 % | 0.887 V | 39 s | 3.872 % | 0.797 V | 29 s |
| trapezoidal 20 ps, window from 155 ns | 2.974 % | 0.887 V | 38 s | 3.722 % | 0.797 V | 31 s |
| trapezoidal 20 ps, window from 170 ns | 2.979 % | 0.887 V | 42 s | 3.672 % | 0.797 V | 32 s |
| trapezoidal 20 ps, window from 310 ns (now) | 2.880 % | 0.896 V | 61 s | 3.653 % | 0.797 V | 51 s |

Each figure is one `signoff sim` run of a scratch copy of the bench, with one simulation at a time beside other work on the machine, so the CPU times move by 10 to 15 % between repeats. The last line's CPU times are the averages of the bleed row's 13 runs at each corner.

## What was tried and left

Starting the measured run from the loop's settled state did not hold. With ctl and LOBIAS set by `.ic` to their settled values from the 300 ns runs, EN high at the operating point and a 0.3 V kick on the tank, LOBIAS still moved by 22 mV at ff_cold and 11 mV at ss_hot within 20 ns, and the bleed read 0.4994 to 0.5035 mA at ff_cold against 0.5149 mA settled. The buffer's gate bias (20 kOhm on 1.18 pF), the quad's gate feeds and the varactor biases start from their operating points without swing and settle over tens of nanoseconds, and the `.ic` line itself left ctl 3 mV off. A search for the loop's state would need runs of about that length each.

A gear run at a 20 ps step as a cheap first pass read the LO at 0.53 Vppd against 0.79 at ss_hot, and the loop settled LOBIAS 41 mV away (0.841 V against 0.800 V). Its bleed landed within 0.014 points of the 8 ps run only because the loop corrects for the swing, so it gives no usable start state.
