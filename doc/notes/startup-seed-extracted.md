# Start-up seed on the extracted circuit

The start-up seed row (own) read 0.59 at tt, 0.64 at ss_cold, 0.63 at ss_hot and 1.11 at ff_cold with the drawn blocks in, against 0.98 on the schematic. The 0.1 mV start came out about 1.3 ns early.

The cause was the pair's bus layout. The tail node steps by a few tenths of a volt when EN rises, and the extracted pair coupled it more strongly to TP than to TN, so the EN edge itself seeded the tank. The TP bus ran along the whole pair on the Metal4 row next to the source and tail strap, the TN bus on the row further away, and the gate jumpers to TP reached down to the lower row. The extraction gave 24.34 fF from TP to TAIL and 23.64 fF from TN to TAIL in the pair, and 25.28 against 24.64 fF in the core. A seed scan at tt (scratch decks on the trim rig, CAP 4, TAIL 8, 0.6 V, time at which the LO first reaches 0.3 V) showed the imbalance. The first two columns had the core, the bank, the tail and the buffer extracted and the loop on its schematic, and the last had every block extracted.

| Seed | Before | Same netlist, 0.63 fF added from TAIL to TN | Buses twisted |
|---|---|---|---|
| +1 mV | 4.42 ns | 4.64 ns | 4.413 ns |
| -1 mV | 4.55 ns | 4.53 ns | 4.413 ns |
| +0.1 mV | 5.32 ns | 5.80 ns | 5.783 ns |
| -0.1 mV | 5.75 ns | 5.91 ns | 5.783 ns |
| none | 5.54 ns | 7.39 ns | 7.537 ns |

A tighter reltol (1e-6) changed nothing in the first column.

The fix twists the two buses at the pair's axis, between b1 and b2. TP is the lower row on the left half and TN on the right half, TN crosses over TP on Metal5 in the gap, and the drain vias and gate jumpers of b2 and a2 follow their bus. The core's via from the TN bus to its tank strap moved down to the lower row. The pair now extracts 24.06 fF from TP to TAIL and 24.03 fF from TN to TAIL, and the core 25.00 against 25.03 fF. In the core the tank nodes still differ by 0.44 fF to VSS, 0.35 fF to VDD and 1.23 fF to the varactor well, and none of these nodes steps at the EN edge.

| Trim bench, every block extracted | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| seed delay ratio | 0.983 | 0.968 | 0.939 | 0.980 |
| start-up from 1 mV | 4.21 ns | 3.30 ns | 5.72 ns | 3.49 ns |
| start-up from 0.1 mV | 5.49 ns | 4.20 ns | 7.25 ns | 4.59 ns |
| growth time constant | 0.564 ns | 0.405 ns | 0.710 ns | 0.491 ns |
| chosen codes (CAP, TAIL) | 3, 8 | 3, 10 | 3, 10 | 4, 6 |

The table comes from `signoff sim` runs of the trim bench with the twist in and the loop's reference branch still at two units. In the clean-clone CI run of the final design, where the larger reference branch moves the chosen tail codes two lower, the ratio read 0.936 to 0.989.

At tt and ss_cold the CAP 3 and CAP 4 readings sit almost equally far from 4488 MHz (48.8 against 49.4 MHz at tt, 55.1 against 55.6 MHz at ss_cold), so a shift of under 1 MHz turns the choice from CAP 4 to CAP 3. Both codes meet the tuning margins.
