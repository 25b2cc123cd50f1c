# Supply ripple spur on transistors

The spur bench (`benches/spur_bench.py`, run by `make spur-transistor`) simulates the whole circuit at CAP 4, TAIL 8 and VTUNE 0.6 V with a 5 mV, 25 MHz sine on the macro's VDD, once with VTUNE behind 100 Ohm and once behind 1 mOhm. The quad's own supply stays clean. Each transient starts from an operating point with EN already high and the 1 mV seed, so the tail and the common-mode loop are biased before the tank starts, and the sideband of v(lop) - v(lon) is read over the last four ripple periods, 102 to 262 ns. The core, the bank, the tail and the buffer are extracted, and the loop is on its schematic.

The maximum step is 2 ps in every run. ngspice takes that step everywhere after the first 0.1 ns, so the step does not follow the ripple, and one run takes about 6 CPU-minutes. A third run with the ripple amplitude at 0 V reads the measurement's floor. That floor is set by the amplitude still settling after start-up and not by the step, because the same record reads -108 dBc or less when the fit starts at 140 ns or later, and the 1 ps runs give the same figures.

| Run, tt, extracted | Max step | Sideband | Phase | AM |
|---|---|---|---|---|
| 100 Ohm, ripple | 2 ps | -52.07 dBc | 3.87 mrad | 1112 ppm |
| 100 Ohm, ripple | 1 ps | -52.06 dBc | 3.88 mrad | 1112 ppm |
| 0 Ohm, ripple | 2 ps | -53.09 dBc | 3.45 mrad | 1110 ppm |
| 100 Ohm, no ripple | 2 ps | -81.40 dBc | 0.17 mrad | 21 ppm |
| 100 Ohm, no ripple | 1 ps | -81.34 dBc | 0.17 mrad | 21 ppm |

The floor lies 28 dB under the better of the two figures. The worse end, 100 Ohm, is -52.1 dBc, which meets the specification's -45 dBc and misses the -55 dBc stretch. Its FM part alone would give -54.3 dBc (19.3 MHz/V, against 10.4 MHz/V from the varactors in the ripple bench), and its AM part alone -65.1 dBc. The two add on the lower sideband and partly cancel on the upper one (-57.2 dBc). `make spur-transistor` took 11 min 48 s, 17 CPU-minutes including the layout.

A later run with the loop extracted too (`make spur-transistor`, 2026-12-21) gave -52.1 and -53.1 dBc at 100 and 0 Ohm, 3.8 mrad and 0.11 % of AM at 100 Ohm, over a floor of -83.5 dBc.

The target now runs CAP 0 at VTUNE 0.2, 0.6 and 1.0 V at tt, ff_cold and ss_hot (see the note on the supply ripple spur on transistors over the tuning range).
