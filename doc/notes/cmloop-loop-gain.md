# Common-mode loop gain

The loop-break bench breaks the loop at LOBIAS and loads the loop's side with a second buffer and quad, and it runs at both ends of the bias node's range. The high end is EN low with no LO. The low end holds LOP and LON 0.38 to 0.47 V apart with a 107 uA DC current through the buffer's bias resistors, which puts LOBIAS at 1.04 V at ff_cold, close to the 1.05 V where the whole circuit settles at tail code 15 (1.06 Vppd of LO). The row takes the worse end.

| Corner | High end LOBIAS | Gain | Margin | Crossover | Low end LOBIAS | Gain | Margin | Crossover |
|---|---|---|---|---|---|---|---|---|
| tt | 1.023 V | 42.7 dB | 69.6 deg | 4.5 MHz | 0.868 V | 43.1 dB | 69.3 deg | 4.4 MHz |
| ss_cold | 0.942 V | 45.0 dB | 65.3 deg | 5.7 MHz | 0.760 V | 45.7 dB | 64.7 deg | 5.6 MHz |
| ss_hot | 0.872 V | 41.0 dB | 72.1 deg | 3.2 MHz | 0.704 V | 40.7 dB | 71.7 deg | 3.1 MHz |
| ff_cold | 1.181 V | 44.1 dB | 65.4 deg | 6.9 MHz | 1.040 V | 45.4 dB | 65.1 deg | 6.9 MHz |
| ss, bcs, -40 C, 1.08 V | 1.054 V | 22.2 dB | 82.4 deg | 3.4 MHz | 0.915 V | 44.0 dB | 65.8 deg | 6.7 MHz |
| ff, wcs, 85 C, 1.08 V | 0.761 V | 41.5 dB | 71.0 deg | 3.2 MHz | 0.591 V | 40.2 dB | 70.4 deg | 3.0 MHz |

All figures are schematic, from the cmloop bench at each corner (the last two rows from a configuration that adds those crossings). The gain row is met at the four locked corners, with 0.7 dB to spare at ss_hot.

The gain is short at the high end of ss transistors, bcs passives, -40 C and 1.08 V. There the quad's gates need LOBIAS 25 mV under VDD, so the PMOS that feeds the node runs in triode with 60 uA, and its gain from gate to node falls to about 0.6 (gm 1.2 mS against gds 1.9 mS). No device that holds a node within a few Ut of VDD gains more than about one, so the rest of the loop would need 40 dB by itself. The five-transistor OTA gives about 30 dB at best, because an lv NMOS has an Early voltage of only 1 to 2 V even at l=2u and l=4u, and the tap and the replica pass 0.6 of the LO common mode. The loop still regulates there, with the replica source 4.7 mV under the reference (0.8% of bleed current), and the bleed error with EN low is 0.61% (bleed_swing bench at that crossing).

The first loop of the coupled LO path, with a PMOS-input OTA on the replica source, had 48 to 55 dB at the four locked corners but 14 dB at that crossing and could not regulate at ff, wcs, 85 C, 1.08 V (see the note on the OTA's output range). The loop before the coupled LO path, with PMOS loads on the buffer, had 35 dB at tt and 21.5 dB at ss_hot.
