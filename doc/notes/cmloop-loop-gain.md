# Common-mode loop gain

The loop-break bench breaks the loop at LOBIAS and loads the loop's side with a second buffer and quad, and it runs at both ends of the bias node's range. The high end is EN low with no LO. The low end holds LOP and LON 0.38 to 0.47 V apart with a 107 uA DC current through the buffer's bias resistors, which puts LOBIAS at 1.04 V at ff_cold, close to the 1.05 V where the whole circuit settles at tail code 15 (1.06 Vppd of LO). The row takes the worse end. A first low-end condition drew current from the reference node instead, which dragged the OTA's input common mode down with the node and put its output device in triode (28.5 dB at tt), a state that the circuit never reaches, so the split replaced it.

| Corner | High end LOBIAS | Gain | Margin | Crossover | Low end LOBIAS | Gain | Margin | Crossover |
|---|---|---|---|---|---|---|---|---|
| tt | 1.024 V | 46.0 dB | 70.3 deg | 4.2 MHz | 0.869 V | 46.5 dB | 70.0 deg | 4.1 MHz |
| ss_cold | 0.944 V | 48.4 dB | 66.0 deg | 5.3 MHz | 0.763 V | 49.6 dB | 65.3 deg | 5.3 MHz |
| ss_hot | 0.875 V | 44.0 dB | 72.6 deg | 3.0 MHz | 0.706 V | 43.7 dB | 72.1 deg | 2.9 MHz |
| ff_cold | 1.182 V | 47.5 dB | 66.4 deg | 6.3 MHz | 1.040 V | 49.3 dB | 66.1 deg | 6.3 MHz |
| ss, bcs, -40 C, 1.08 V | 1.057 V | 20.5 dB | 86.5 deg | 2.4 MHz | 0.918 V | 47.3 dB | 66.5 deg | 6.2 MHz |
| ff, wcs, 85 C, 1.08 V | 0.760 V | 44.5 dB | 71.7 deg | 2.9 MHz | 0.590 V | 42.9 dB | 71.1 deg | 2.8 MHz |

All figures are schematic, from the cmloop bench at each corner (the last two rows from a configuration that adds those crossings). The gain row is met at the four locked corners, with 3.7 dB to spare at ss_hot. The crossover stays at least 10 times under the LO bias corner, which is about 54 MHz with wcs passives and 78 MHz with bcs passives.

The gain is short at the high end of ss transistors, bcs passives, -40 C and 1.08 V. There the quad's gates need LOBIAS about 20 mV under VDD, so the PMOS that feeds the node runs in triode with 60 uA, and its gain from gate to node falls below one (gm 1.2 mS against gds 1.9 mS in the first w=192u l=0.13u device). No device that holds a node within a few Ut of VDD gains more than about one, so the rest of the loop would need 40 dB by itself. The five-transistor OTA gives about 30 dB at best, because an lv NMOS has an Early voltage of only 1 to 2 V even at l=2u and l=4u, and the tap and the replica pass 0.6 of the LO common mode. The loop still regulates there, with the replica source a few mV under the reference (under 1% of bleed current), and the bleed error with EN low is 0.15% (bleed_swing bench at that crossing).

The first loop of the coupled LO path, with a PMOS-input OTA on the replica source, had 48 to 55 dB at the four locked corners but 14 dB at that crossing and could not regulate at ff, wcs, 85 C, 1.08 V (see the note on the OTA's output range). The loop before the coupled LO path, with PMOS loads on the buffer, had 35 dB at tt and 21.5 dB at ss_hot.
