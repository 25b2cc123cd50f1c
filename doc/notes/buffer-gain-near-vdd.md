# Buffer gain with the LO common mode near VDD

The quad needs its gates 0.20 to 0.26 V below VDD under swing, and up to 1.05 V at ss transistors, bcs passives, -40 C and 1.08 V with EN low. While the buffer's own loads set the LO common mode, the PMOS load currents ran partly in triode and the LO node carried about 250 fF, so the small-signal gain from the tank to the quad's gates was 1.0 at tt and ss_cold, short of 1.2 (schematic, .ac at the closed-loop operating point). At the ss, bcs crossing the loop railed and the LO fell to 0.40 Vppd.

The buffer now drives the quad through 1.09 pF couplers, and the gates take their DC from LOBIAS through 2.0k. The loads are plain 320 Ohm rppd, the input couplers grew from 0.6 to 1.18 pF, the pair to w=96u and the tail to 56 units (3.3 mA at tt). With the first coupled buffer (w=64u pair, 40 units, 420 Ohm, 0.6 pF input couplers) the gain was only 1.05 at tt and 0.96 at ss_hot, because the pair's drain capacitance and the coupled gate load together hold the drain to about 130 Ohm at 4.5 GHz, so gm sets the gain and the load resistor hardly matters.

| Corner | Tank to gates | Tank to pair gates | Pair gates to drains |
|---|---|---|---|
| tt | 1.38 | 0.85 | 1.97 |
| ss_cold | 1.49 | 0.86 | 2.07 |
| ss_hot | 1.26 | 0.87 | 1.72 |
| ff_cold | 1.45 | 0.83 | 2.19 |
| ss, bcs, -40 C, 1.08 V | 1.43 | 0.83 | 2.12 |
| ff, wcs, 85 C, 1.08 V | 1.08 | 0.85 | 1.52 |

The figures are small-signal at 4488 MHz around the EN-low operating point (schematic). The gain misses 1.2 at ff transistors, wcs passives, 85 C and 1.08 V, where 3.4 mA in 350 Ohm leaves the drains at 0.48 V and the pair only 0.2 V across it, near the edge of saturation. The LO reaches 0.98 Vppd at tt and 0.99 Vppd at the ss, bcs crossing (function bench). The larger pair and input couplers load the tank, and the function bench's frequency at tt fell from 4490 to 4438 MHz.
