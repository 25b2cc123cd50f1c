# Supply ripple spur over the tuning range

The model bench judged the spur row at VTUNE 0.6 V only, where the tuning slope is at its lowest, and printed -48.09 dBc at ff_cold. Its spur deck now runs every capacitor code at VTUNE 0.2, 0.4, 0.6, 0.8 and 1.0 V with VTUNE behind 1 mOhm and behind 100 Ohm, 80 model instances in one transient, each with its carrier at its own tuning voltage and its own source resistor. It prints the worst of them as spur_dbc with its code, tuning voltage and source, the worst at each tuning voltage, and every case in spur.csv. The same runs use the drawn well network (see the note on the model's well network).

| Corner (model bench, extracted) | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|
| tt | -44.85 dBc, CAP 0, 100 Ohm | -48.14, CAP 7, 100 Ohm | -50.44, CAP 7, 100 Ohm | -48.19, CAP 7, 100 Ohm | -52.00, CAP 7, 100 Ohm |
| ss_cold | -48.31, CAP 0, 100 Ohm | -50.04, CAP 7, 100 Ohm | -50.20, CAP 0, 1 mOhm | -50.40, CAP 7, 100 Ohm | -53.61, CAP 0, 1 mOhm |
| ss_hot | -41.94, CAP 0, 100 Ohm | -49.16, CAP 7, 100 Ohm | -51.21, CAP 0, 1 mOhm | -46.28, CAP 1, 100 Ohm | -51.39, CAP 0, 1 mOhm |
| ff_cold | -42.13, CAP 0, 100 Ohm | -44.10, CAP 0, 100 Ohm | -45.23, CAP 0, 100 Ohm | -45.77, CAP 0, 100 Ohm | -48.01, CAP 7, 100 Ohm |

The row now misses the specification's -45 dBc at tt, ss_hot and ff_cold, worst at VTUNE 0.2 V, and -48 dBc is met at ss_cold only. The model is 2.2 to 5.1 dB pessimistic against the transistors at tt and ff_cold (see the note on transistor spurs over the tuning range), whose worst is -47.21 dBc at ff_cold and 0.2 V. At ss_hot and 0.2 V the model's held swing is small (8.9 fF), and the sideband (69 MHz/V at CAP 0) comes through the varactors, whose large-signal capacitance at the foot of the low section's step follows the swing. The transistors confirm it there with -42.44 dBc (`make spur-transistor`, extracted), so the design misses the specification's -45 dBc at ss_hot and 0.2 V, and has not been changed.

Model runs with the fitted parameters of these runs, outside the bench, show what sets the low end. With the tank's swing made independent of the supply (asupply and isupply at zero) the figure at 0.2 V, CAP 0 and 100 Ohm falls to -56.8 dBc at tt, -59.0 dBc at ss_hot and -60.3 dBc at ff_cold, so the sideband comes from the swing's 25 MHz modulation, through the held swing and the varactors' large-signal capacitance, and not from the varactors' share of the ripple. At ss_hot, moving the low section's shunt by +50 or -40 fF a side or its Rg by 10 % moved the figure at 0.2 V by 1.2 dB at most. The levers of the low section's time constants are therefore weak, and the supply dependence of the tank's swing is the stronger one. At ss_hot the tail current follows VDD by 20 % a volt (isupply, from operating points 20 mV apart), against 3 to 5 % at the other corners, and the swing follows it by a further 33 % a volt (asupply). Model runs at ss_hot with isupply at zero give -46.0 dBc at 0.2 V, and with asupply at zero -47.9 dBc, so the tail's output resistance at 1.08 V and 85 C is where a design change would start.

The bench took 226 CPU-s at tt against 197 CPU-s before (`/usr/bin/time`, two simulations at once), and its spur deck takes about 9 s of that.
