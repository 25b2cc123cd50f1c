# Tail steering switch and the cascodes' headroom

The tail's output current at ss_hot followed VDD by 20 % a volt, where tt and ss_cold gave 4 to 5 %. The cause is the steering switch xmon. Its gate sits on enb_n, which is VDD when EN is high, so its source (the cascode drains, net y) sits a gate-source voltage under VDD and follows the supply almost one for one. At 1.08 V and 85 C that left the output cascodes below their saturation voltage, and the mirror devices' drains, which the cascodes should hold at the reference branch's level, moved with VDD. The mirror devices run at about 0.16 V by design (xrb), well under their saturation voltage, so their current is steep in drain voltage (gm/gds near 2.5 at ss_hot) and needs a working cascode above them.

xmon is now twice as wide (w=320u, 64 fingers). Its drop at ss_hot falls from 110 to 67 mV and the cascodes are at the edge of saturation there, with about 0.19 V of margin at tt. The reference branch, xrb and the cascode gate level are unchanged, so NB and NC, and with them the common-mode loop and the buffer, keep their levels.

## Operating points

Operating points of the whole circuit with the extracted blocks, EN high, TAIL 8, VTUNE 0.2 V and the pair balanced (the model bench's operating point, scratch deck on benches/rig.sp). The capacitor code does not move a dc operating point, and CAP 0 and CAP 3 gave the same figures. Vdsat is the model's own saturation voltage. The always-on switch under the mirror device drops 8 to 11 mV at every corner.

| Corner | Design | Tail node | xmon Vds / Vdsat | Cascode Vds / Vdsat | Mirror Vds / Vdsat | Cascode gm/gds | Tail current against VDD |
|---|---|---|---|---|---|---|---|
| ss_hot | before | 0.480 V | 0.110 / 0.224 V | 0.197 / 0.242 V | 0.162 / 0.247 V | 4.8 | 19.9 %/V |
| ss_hot | after | 0.479 V | 0.067 / 0.200 V | 0.236 / 0.239 V | 0.166 / 0.247 V | 8.4 | 10.8 %/V |
| tt | before | 0.623 V | 0.116 / 0.216 V | 0.345 / 0.202 V | 0.155 / 0.212 V | 18.5 | 4.8 %/V |
| tt | after | 0.623 V | 0.072 / 0.190 V | 0.387 / 0.201 V | 0.156 / 0.212 V | 19.8 | 4.3 %/V |
| ss_cold | before | 0.423 V | 0.097 / 0.198 V | 0.164 / 0.176 V | 0.153 / 0.176 V | 8.0 | 4.1 %/V |
| ss_cold | after | 0.422 V | 0.058 / 0.173 V | 0.201 / 0.174 V | 0.155 / 0.176 V | 13.0 | 0.7 %/V |

At TAIL 10 the tail node is 7 to 8 mV lower and the cascode's Vds 7 mV lower at every corner, and the current followed VDD by 22.3 %/V at ss_hot before and 11.4 %/V after. The supply dependence is taken from operating points 20 mV apart. The cascode's Vds moves by 0.83 to 0.92 of a VDD step at every corner, which is the steering switch's source following its gate.

While the circuit oscillates (extracted, ss_hot, CAP 0, TAIL 8, VTUNE 0.2 V, means over 16 to 24 ns of a transient from EN high), the tail node's mean is 0.58 V, about 0.1 V over its dc level, but xmon then carries most of that rise, so the cascode drains gain only 20 to 30 mV. Before the change the cascodes' mean Vds was 0.216 V and the tail current followed VDD by 9.7 %/V. After it the mean Vds is 0.263 V and the tail current moves by 0.3 %/V, while the tank's peak differential swing no longer moves with a 20 mV supply step at all (it rose by 5.9 %/V before).

Schematic runs at ss_hot (same decks, every block from its schematic) also tried two other sizes. With xrb shortened to 10 um as well, the mirror's drain drops to 0.149 V and the cascode gains 17 mV, but the current then follows VDD by 12.0 %/V at the operating point and 2.7 %/V in oscillation, against 10.8 and 3.0 %/V without it. With xmon three times as wide the figures are 8.8 and 0.6 %/V, but the swing then falls by 7.0 %/V with VDD and the steering gate's load triples, so the double width was kept.

## Spur and other rows

The spur row's transistor figure at CAP 0, TAIL 8 and VTUNE 0.2 V behind 100 Ohm was taken from the ripple_0p2v run of benches/spur_bench.py alone (extracted), before and after the change, with every other block as it now stands.

| Corner | Before | After |
|---|---|---|
| ss_hot | -40.07 dBc, 86.2 MHz/V, 2679 ppm | -42.07 dBc, 67.3 MHz/V, 2376 ppm |
| tt | -48.32 dBc, 32.4 MHz/V, 1194 ppm | -48.46 dBc, 31.8 MHz/V, 1186 ppm |
| ff_cold | -47.16 dBc, 38.1 MHz/V, 1156 ppm | -47.13 dBc, 38.2 MHz/V, 1158 ppm |

The figure before the change at ss_hot is 2.4 dB worse than the -42.44 dBc of the note on transistor spurs over the tuning range, so the blocks have moved since that run. The change gains 2.0 dB at ss_hot and leaves tt and ff_cold where they were, and ss_hot still misses the specification's -45 dBc. With the tail current and the tank's swing now flat against VDD in oscillation, the rest of the sideband at ss_hot comes through other paths.

The model bench at ss_hot (extracted) moved as follows. Its fitted isupply fell from 0.199 to 0.108 a volt and asupply from 0.282 to 0.218 a volt, but the held-swing capacitance that the fit sizes to the transistors' supply step grew from 16.4 to 31.5 fF, so the model's figures moved less than the transistors' did.

| Model bench, ss_hot | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|
| before | -38.06 dBc | -42.80 | -46.40 | -41.61 | -47.60 |
| after | -39.05 dBc | -42.44 | -45.56 | -42.27 | -46.80 |

Note that the model's isupply comes from operating points with the pair balanced, where the cascodes have less headroom than in oscillation. After the change it still reads 10.8 %/V at ss_hot while the oscillating circuit gives 0.3 %/V.

The other rows stay within the specification's limits (extracted).

| Bench | Corner | Before | After |
|---|---|---|---|
| tail, code 8 into 0.45 V | tt | 3.519 mA | 3.526 mA |
| tail, code 8 into 0.45 V | ss_hot | 3.448 mA | 3.484 mA |
| tail, code 8 into 0.45 V | ff_cold | 3.540 mA | 3.543 mA |
| tail, code 0 and 15 against code 8 | ss_hot | 0.672, 1.282 | 0.669, 1.288 |
| bleed_idle, error | tt | 0.528 % | 0.528 % |
| cmloop, phase margin and gain | ss_hot | not run | 71.5 deg, 43.7 dB |
| trim, margins below and above | ss_hot | not run | 5.97 %, 5.72 % |
| trim, pushing | ss_hot | not run | 6.34 MHz/V |
| trim, start-up | ss_hot | not run | 5.98 ns |
| trim, power | ss_hot | not run | 8.54 mW |
| trim, margins below and above | tt | not run | 6.83 %, 5.05 % |
| trim, pushing | tt | not run | 2.33 MHz/V |
| trim, start-up | tt | not run | 4.72 ns |
| trim, power | tt | not run | 9.63 mW |

The trim bench chose CAP 3 and TAIL 9 at ss_hot, and CAP 4 and TAIL 7 at tt. The common-mode loop was run after the change only, because NB and NC come from the reference branch alone and read the same in the operating points before and after (0.546 and 0.719 V at ss_hot). The steering gate's load doubles to about 0.6 pF, and the enable inverters are unchanged.

In the drawing the upper row is 19 um longer and its tracks run 16 um further right, so the tail's area grows from 34697 um2 (the datasheet's area table) to 37186 um2 (`signoff run signoff/vco_tail.toml`, which ends SIGNOFF PASS with DRC and LVS clean).
