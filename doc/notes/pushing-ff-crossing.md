# Pushing at the ff, wcs passives, 85 C crossing

At ff transistors, wcs passives, 85 C and 1.08 V the trim bench chose CAP 1 and TAIL 6 with the buffer of 2.4 mA, and read 4502.66, 4505.25 and 4506.75 MHz at 1.08, 1.2 and 1.32 V, 21.6 MHz/V on the lower secant (schematic). The single-section core had given 39 MHz/V there.

With the coupled LO path (buffer of 3.3 mA and 1.18 pF input couplers), pushing rose at every corner that was run. The trim bench, with its tail target raised to 6.93 mA so that it picks the tail codes it picked before, read 78 MHz/V at tt (CAP 4, TAIL 7) and 97 MHz/V at the crossing (CAP 2, TAIL 6) with the three-section core. The two-section core in the same circuit gave about 58 MHz/V at tt (tuning transient over 1.08 and 1.2 V, CAP 4, TAIL 7). The core, bank and tail without the buffer move by 0.5 MHz/V at tt with the three-section core and 8 MHz/V with the two-section core, so the rest comes with the LO path. Which part of the buffer carries it has not been separated.

The buffer's extra 0.9 mA also shifts every tail reading, so the trim bench's 6.0 mA target is now reached at TAIL 0 at tt, where it read 64 MHz/V (schematic).

The buffer's part was its input capacitance, which followed VDD while the pair ran partly in triode. With the pair's gates held a fixed drop under VDD, the same crossing reads 3.0 MHz/V (see "Pushing through the buffer's input capacitance").
