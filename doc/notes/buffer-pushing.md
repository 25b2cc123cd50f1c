# Pushing through the buffer's input capacitance

The buffer pair's gates now take their DC level from a node 0.22 V under VDD (at tt), set by a 2.6k rppd from VDD, a 26k rppd to VBBUF and one tail unit on NB as a sink. The level moves 0.91 V per volt of supply, so the pair's gate to drain voltage, and with it the share of each cycle that the pair spends in triode, stays the same from 1.08 to 1.32 V. The couplers, the pair, the loads and the tail keep their sizes, so the small-signal gain and the tank loading are those of the earlier buffer.

## Failure

With the gates on VBBUF (0.8 V), pushing at tt, CAP 4, TAIL 7 was 83 MHz/V against the specification's 30 MHz/V (schematic). The gates carry 0.87 of the tank swing, so their peak sits near 1.05 V, while the 270 Ohm loads pull the drains down to about 0.45 V at 1.2 V. The pair runs in triode for part of every cycle, and that part grows as VDD falls and the drain trough falls with it. The input capacitance seen from each tank node, taken from the fundamental current under a 0.3 V swing, was 157, 149 and 145 fF at 1.08, 1.2 and 1.32 V (64 fF/V). The core without the buffer moves by 0.5 MHz/V at tt.

The first fix kept the gates on VBBUF and shrank the capacitance that hangs on the tank: 0.18 pF couplers, a w=40u l=0.13u pair, 190 Ohm loads and 72 tail units. It gave 7.7, 12.6 and 6.3 MHz/V at tt, ss_hot and ff_cold and 0.85 Vppd of LO at ss_hot, but a small-signal gain of only 0.94 at tt and 0.87 at ss_hot, and it lifted the tank frequency at tt from 4520 to 4634 MHz. A cascode on VBBUF flattened the capacitance (4 fF/V) but left the pair and the tail without headroom, and the LO fell to 0.5 Vppd.

A level that tracks VDD exactly (a sink and one resistor) overshoots: the tail current rises with its drain voltage, and the capacitance then grows by 13 fF/V. Taking a tenth of the level from VBBUF cancels that rise. The level is a resistor ratio and a mirrored current, so it holds across the corners that were run.

## Results

Schematic runs. Pushing is at CAP 4 with TAIL 7 at tt and TAIL 8 at ss_hot and ff_cold, and at CAP 2, TAIL 6 at ff transistors, wcs passives, 85 C. The LO is the function bench's (CAP 4, TAIL 8, 0.6 V).

| Figure | Corner | Gates on VBBUF | Gates under VDD |
|---|---|---|---|
| pushing (MHz/V) | tt | 82.9 | 3.5 |
| pushing (MHz/V) | ss_hot | | 9.5 |
| pushing (MHz/V) | ff_cold | | 0.9 |
| pushing (MHz/V) | ff, wcs, 85 C | 97 | 3.0 |
| LO (Vppd) | tt | | 0.94 |
| LO (Vppd) | ss_hot | | 0.86 |
| LO (Vppd) | ss_cold | | 1.02 |
| buffer gain | tt | 1.43 | 1.42 |
| buffer gain | ss_hot | 1.32 | 1.32 |
| cmloop phase margin (deg) | tt | | 70.0 |
| cmloop phase margin (deg) | ff_cold | | 66.1 |
| device stress (V) | ff_cold | 1.37 | 1.37 |

The pair's gates now peak near 1.37 V at ff_cold, where the level sits at 1.10 V, which is as high as the largest voltage that the stress bench found before. The supply current at tt rose by 0.3 mA, because the pair's common source sits 0.2 V higher and the tail units run at a higher drain voltage. VBBUF now sinks 7 uA at tt and 13 uA at ff_cold.

The level was later lowered to 0.32 V under VDD at tt, moving 0.83 V per volt of supply, because the pair's gate to bulk reached 1.52 V at ss, bcs passives, -40 C and 1.32 V (see the note on the buffer pair's gate to bulk voltage).
