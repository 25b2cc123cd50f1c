# Buffer gain with the LO common mode near VDD

The quad needs its gates 0.20 to 0.26 V below VDD under swing, and up to 1.05 V at ss transistors, bcs passives, -40 C and 1.08 V with EN low. While the buffer's own loads set the LO common mode, the PMOS load currents ran partly in triode and the LO node carried about 250 fF, so the small-signal gain from the tank to the quad's gates was 1.0 at tt and ss_cold, short of 1.2 (schematic, .ac at the closed-loop operating point). At the ss, bcs crossing the loop railed and the LO fell to 0.40 Vppd.

The buffer now drives the quad through 1.09 pF couplers, and the gates take their DC from LOBIAS through 2.0k, a corner near 64 MHz (about 54 MHz with wcs and 78 MHz with bcs passives). The loads are plain 270 Ohm rppd, the input couplers grew from 0.6 to 1.18 pF, the pair to w=96u and the tail to 56 units (3.3 mA at tt). With the first coupled buffer (w=64u pair, 40 units, 420 Ohm, 0.6 pF input couplers) the gain was only 1.05 at tt and 0.96 at ss_hot, because the pair's drain capacitance and the coupled gate load hold the drain near 130 Ohm at 4.5 GHz, so gm sets the gain and the load resistor hardly matters. With 320 Ohm loads the gain at ff transistors, wcs passives, 85 C and 1.08 V was 1.08, because 3.4 mA left the drains at 0.48 V and the pair only 0.2 V across it, so the loads came down to 270 Ohm.

| Corner | Tank to gates | Tank to pair gates | Pair gates to drains |
|---|---|---|---|
| tt | 1.34 | 0.85 | 1.91 |
| ss_cold | 1.46 | 0.86 | 2.03 |
| ss_hot | 1.25 | 0.87 | 1.70 |
| ff_cold | 1.40 | 0.83 | 2.11 |
| ss, bcs, -40 C, 1.08 V | 1.38 | 0.83 | 2.05 |
| ff, wcs, 85 C, 1.08 V | 1.21 | 0.86 | 1.68 |

The figures are small-signal at 4488 MHz around the EN-low operating point (schematic, .ac with the loop closed and the quad loaded). The larger pair and input couplers load the tank, and the function bench's frequency at tt fell from 4490 to about 4440 MHz.
