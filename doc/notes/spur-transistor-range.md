# Supply ripple spur on transistors over the tuning range

`make spur-transistor` simulates the whole circuit, every block extracted, at CAP 0 and TAIL 8 with a 5 mV, 25 MHz sine on the macro's VDD and VTUNE behind 100 Ohm, at VTUNE 0.2, 0.6 and 1.0 V, at tt, ff_cold and ss_hot. Each run starts from an operating point with EN high and reads the sideband of v(lop) - v(lon) over the last four ripple periods (102 to 262 ns) with a fixed 2 ps step, as the earlier mid-tune target did. A fourth run at 0.6 V without ripple reads the floor. The bench then fits the model at the same corner and prints the model's figure at each point. CAP 0 is the code of the largest model spur at the low end at every corner. The 0 Ohm source end was run once, at ff_cold and 0.2 V, from a scratch copy of the bench with VTUNE behind 1 mOhm: -48.21 dBc (33.6 MHz/V, 1080 ppm) against the model's -43.42 dBc.

| Corner | VTUNE | Transistors | FM | AM | Model | Model less transistors |
|---|---|---|---|---|---|---|
| tt | 0.2 V | -48.91 dBc | 30.4 MHz/V | 1101 ppm | -44.85 dBc | +4.05 dB |
| tt | 0.6 V | -54.00 dBc | 14.5 MHz/V | 1105 ppm | -51.77 dBc | +2.23 dB |
| tt | 1.0 V | -60.08 dBc | 4.4 MHz/V | 1134 ppm | -55.01 dBc | +5.06 dB |
| ff_cold | 0.2 V | -47.21 dBc | 38.2 MHz/V | 1079 ppm | -42.12 dBc | +5.09 dB |
| ff_cold | 0.6 V | -48.76 dBc | 31.1 MHz/V | 1090 ppm | -45.23 dBc | +3.53 dB |
| ff_cold | 1.0 V | -52.42 dBc | 18.4 MHz/V | 1118 ppm | -48.17 dBc | +4.25 dB |
| ss_hot | 0.2 V | -42.44 dBc | 66.1 MHz/V | 1912 ppm | -41.94 dBc | +0.49 dB |
| ss_hot | 0.6 V | -54.71 dBc | 10.8 MHz/V | 1953 ppm | -54.24 dBc | +0.47 dB |
| ss_hot | 1.0 V | -51.32 dBc | 17.6 MHz/V | 2072 ppm | -53.62 dBc | -2.29 dB |

The ss_hot corner was added to the target because the model put its worst figure there. The floor reads -81.8 dBc at tt, -94.8 dBc at ff_cold and -70.5 dBc at ss_hot.

At ss_hot and 0.2 V the transistors give -42.44 dBc, which misses the specification's -45 dBc, and the model agrees within 0.5 dB there. The sideband is FM of 66 MHz/V, and the LO's AM at ss_hot is 0.38 to 0.41 a volt, twice that at tt and ff_cold, so the design itself fails the spur row at the low end of the tuning range at ss_hot. Elsewhere every transistor figure meets -45 dBc, and at ff_cold and 0.2 V the 100 Ohm end (-47.21 dBc) misses the -48 dBc that the tuning range must keep. At tt and ff_cold the model is 2.2 to 5.1 dB pessimistic at every point, so it misses the 1.5 dB agreement there (see the note on the model's held swing). Each corner took 1380 to 1520 CPU-s and about 25 minutes with one simulation at a time (`BENCH_WORKERS=1`).

## The present design

After the buffer's gate level came down for device stress and the tail's steering switch was doubled, `make spur-transistor` was run again at the three corners (every block extracted, CAP 0, 100 Ohm on VTUNE, one `signoff sim` a corner with two simulations at once, about 1900 CPU-s a corner). The model's figures are those of the model bench in the clean-clone CI run on the same design (its spur.csv, CAP 0 and 100 Ohm), because the spur bench's own fit at ff_cold stopped on the codes deck's first step before the model decks fed VDD through 1 mOhm.

| Corner | VTUNE | Transistors | FM | AM | Model | Model less transistors |
|---|---|---|---|---|---|---|
| tt | 0.2 V | -48.58 dBc | 31.5 MHz/V | 1152 ppm | -43.99 dBc | +4.6 dB |
| tt | 0.6 V | -52.52 dBc | 18.0 MHz/V | 1147 ppm | -49.68 dBc | +2.8 dB |
| tt | 1.0 V | -56.85 dBc | 8.6 MHz/V | 1171 ppm | -52.49 dBc | +4.4 dB |
| ff_cold | 0.2 V | -47.32 dBc | 37.5 MHz/V | 1115 ppm | -42.13 dBc | +5.2 dB |
| ff_cold | 0.6 V | -48.56 dBc | 31.8 MHz/V | 1105 ppm | -45.11 dBc | +3.5 dB |
| ff_cold | 1.0 V | -51.90 dBc | 19.8 MHz/V | 1120 ppm | -47.99 dBc | +3.9 dB |
| ss_hot | 0.2 V | -42.10 dBc | 67.2 MHz/V | 2336 ppm | -39.04 dBc | +3.1 dB |
| ss_hot | 0.6 V | -46.94 dBc | 34.0 MHz/V | 2410 ppm | -45.56 dBc | +1.4 dB |
| ss_hot | 1.0 V | -49.52 dBc | 22.9 MHz/V | 2573 ppm | -47.13 dBc | +2.4 dB |

The floor reads -80.2 dBc at tt, -92.9 dBc at ff_cold and -68.5 dBc at ss_hot. The transistors miss the specification's -45 dBc at ss_hot and 0.2 V only, and the model is pessimistic at every point, by 1.4 to 5.2 dB, so it misses the 1.5 dB agreement everywhere but ss_hot at 0.6 V. At ss_hot the sideband at 0.6 V moved from -54.7 to -46.9 dBc against the first table. Between the two tables the buffer's gate level, the tail's steering switch and the quad's bias all changed, and their shares of that move were not measured apart.
