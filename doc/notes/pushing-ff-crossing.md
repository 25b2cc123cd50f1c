# Pushing at the ff, wcs passives, 85 C crossing

At ff transistors, wcs passives, 85 C and 1.08 V the trim bench chose CAP 1 and TAIL 6 and read 4502.66, 4505.25 and 4506.75 MHz at 1.08, 1.2 and 1.32 V, 21.6 MHz/V on the lower secant (schematic). That is inside the specification's 30 MHz/V but above the 20 MHz/V that the design budgets, where the single-section core gave 39 MHz/V. The narrower pair (90 um) holds the tail node 0.17 V under the drain trough there at TAIL 8, against 0.1 V before, and the slope at mid-tune is about half. The path behind the remaining 21.6 MHz/V has not been separated yet (amplitude through the varactors, or the pair's own capacitance), and no fix has been tried.
