# Bleed settling after enable

With the loop's crossover near 5 MHz, the bias node needs about 100 ns after the EN edge to move from its EN-low level to the level that the LO needs (1.19 V to 1.05 V at ff_cold, tail code 15). The bleed window of 55 to 70 ns then read 0.487 mA where the settled value is 0.515 mA (schematic, whole circuit with the quad loaded, ff_cold). The OTA's slew through the Miller capacitor, 5 uA into 1 pF, sets most of that time.

The bleed and bleed_swing benches now run to 150 ns and average over 135 to 150 ns. Their run time grows by about 2.1 times.
