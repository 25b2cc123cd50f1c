# Supply ripple spur over the tuning range

The model bench judged the spur row at VTUNE 0.6 V only, where the tuning slope is at its lowest, and printed -48.09 dBc at ff_cold. Its spur deck now runs every capacitor code at VTUNE 0.2, 0.4, 0.6, 0.8 and 1.0 V with VTUNE behind 1 mOhm and behind 100 Ohm, 80 model instances in one transient, each with its carrier at its own tuning voltage and its own source resistor. It prints the worst of them as spur_dbc with its code, tuning voltage and source, the worst at each tuning voltage, and every case in spur.csv. The same runs use the drawn well network (see the note on the model's well network).

| Corner (model bench, extracted) | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|
| tt | -44.85 dBc, CAP 0, 100 Ohm | -48.14, CAP 7, 100 Ohm | -50.44, CAP 7, 100 Ohm | -48.19, CAP 7, 100 Ohm | -52.00, CAP 7, 100 Ohm |
| ss_cold | -48.31, CAP 0, 100 Ohm | -50.04, CAP 7, 100 Ohm | -50.20, CAP 0, 1 mOhm | -50.40, CAP 7, 100 Ohm | -53.61, CAP 0, 1 mOhm |
| ss_hot | -41.94, CAP 0, 100 Ohm | -49.16, CAP 7, 100 Ohm | -51.21, CAP 0, 1 mOhm | -46.28, CAP 1, 100 Ohm | -51.39, CAP 0, 1 mOhm |
| ff_cold | -42.13, CAP 0, 100 Ohm | -44.10, CAP 0, 100 Ohm | -45.23, CAP 0, 100 Ohm | -45.77, CAP 0, 100 Ohm | -48.01, CAP 7, 100 Ohm |

The row now misses the specification's -45 dBc at tt, ss_hot and ff_cold, worst at VTUNE 0.2 V, and -48 dBc is met at ss_cold only. The model is 2.2 to 5.1 dB pessimistic against the transistors at tt and ff_cold (see the note on transistor spurs over the tuning range), whose worst is -47.21 dBc at ff_cold and 0.2 V. At ss_hot and 0.2 V the model's held swing is small (8.9 fF) and the varactors carry the sideband (69 MHz/V at CAP 0), because the low section's capacitance, and with it the gates' and the well's time constants, moves away from the match made at 0.6 V. No transistor run has been made at ss_hot, and the design has not been changed.

The bench took 226 CPU-s at tt against 197 CPU-s before (`/usr/bin/time`, two simulations at once), and its spur deck takes about 9 s of that.
