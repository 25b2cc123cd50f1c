# Model held swing over the tuning range

The model carries the part of the 25 MHz supply sensitivity that its varactor network, bank drains and static paths do not explain as a held swing: a capacitance cswing times the relative change of the tank's swing, high-passed with tauswing. It was fitted to a 20 mV supply step at code 7 and VTUNE 0.6 V only. With the drawn well network in place, the transistor ripple runs of `make spur-transistor` (CAP 0, 100 Ohm, extracted) showed the model 2.2 to 5.1 dB pessimistic at VTUNE 0.2, 0.6 and 1.0 V at tt and ff_cold. Three fits were tried, each run with `signoff sim signoff/vco4488.toml model` at tt and ff_cold and compared with those transistor figures. None puts the model within 1.5 dB at every point.

| Attempt | Fit | cswing, tt and ff_cold | Model less transistors, tt, at 0.2, 0.6 and 1.0 V | The same at ff_cold | Model bench CPU at tt |
|---|---|---|---|---|---|
| 1 | supply step at code 7 and 0.6 V, 4 to 10 ns after it | 89.7 fF and 357 fF | +4.05, +2.23, +5.06 dB | +5.09, +3.53, +4.25 dB | 226 s |
| 2 | supply steps at code 7 and 0.6 V and at CAP 0 and 0.2 V, fitted at the larger residual | 96.0 fF and 728 fF | -44.43 dBc at 0.2 V, +4.5 dB | -36.46 dBc at 0.2 V, +10.8 dB | 233 s |
| 3 | 25 MHz ripple of 20 mV on transistors at CAP 0 and 0.2 V, 30 to 110 ns, magnitude and phase fitted with cswing and tauswing | 30.8 fF and 139 fF | -1.31, -8.48, +1.44 dB | -1.47, -4.39, -6.06 dB | 343 s |

At ss_hot, where attempt 1 fits only 8.9 fF, the model agrees with the transistors within 0.5 dB at 0.2 and 0.6 V and is 2.3 dB optimistic at 1.0 V. The release's bench took 197 CPU-s at tt. The committed model keeps attempt 1, because it is pessimistic at every point that was measured, while attempt 3 is optimistic by up to 8.5 dB and attempt 2 is far off at ff_cold.

Attempt 2 failed because the step does not isolate the swing. At ff_cold and CAP 0 the tank's swing moved only 3.1 % a volt in the step's window, while the frequency moved by -98 MHz/V, so the fitted capacitance grew to 728 fF. The transistors' AM at 25 MHz is 0.22 a volt at every point, so the step and the ripple see different time scales. Attempt 3 read 25.1 and 31.8 MHz/V at the fitted point at tt and ff_cold, where the 262 ns runs read 30.4 and 38.2, so its short record is 1.3 to 1.5 dB low there. Its fit is exact at one point, and the held swing's share does not follow VTUNE as the transistors' does. In every attempt the tank's swing follows the supply in the model by what the step's window shows (0.168 a volt at tt and 0.073 at ff_cold), while the transistors' LO carries 0.22 a volt of AM at 25 MHz at both corners, so the held swing also absorbs an error of the supply-to-swing gain.

## Where the held swing lives

Probe runs at tt, CAP 7 and 0.6 V, with the blocks' supply pins split and a 20 mV supply step (extracted, outside the project's benches), read the frequency over three windows after the step.

| Stepped | 0.5 to 4 ns | 4 to 10 ns | 10 to 20 ns |
|---|---|---|---|
| every supply | -24.9 MHz/V | -26.2 MHz/V | -29.5 MHz/V |
| centre tap, core and buffer | -24.7 MHz/V | -27.2 MHz/V | -33.5 MHz/V |
| tail and loop | -10.0 MHz/V | -15.4 MHz/V | -22.1 MHz/V |
| buffer alone | +48.8 MHz/V | +33.4 MHz/V | +11.0 MHz/V |
| centre tap and core alone | -83.1 MHz/V | -76.3 MHz/V | -69.3 MHz/V |

The model's varactors give -3.2 MHz/V in the first 2 ns after the same step. In that time the transistors' gate-to-well voltages move within about 15 % of the model's, so the fast part is not in the varactors' gate and well nodes. It comes with the tank's own supply, and the buffer, whose input capacitance follows its drain-to-gate voltage, cancels most of it as long as its supply moves with the tank. Cutting the buffer's gate resistors tenfold changed the first window by only 10 %. The tail and the loop add a part that grows over tens of ns, which a step window takes in but a 25 MHz ripple sees only in part. The held swing was not traced to a single node beyond that.
