# Bleed settling after enable

With the loop's crossover near 5 MHz, the bias node needs about 100 ns after the EN edge to move from its EN-low level to the level that the LO needs (1.19 V to 1.05 V at ff_cold, tail code 15). The bleed window of 55 to 70 ns then read 0.487 mA where the settled value is 0.515 mA (schematic, whole circuit with the quad loaded, ff_cold). The OTA's slew through the Miller capacitor, 5 uA into 1 pF, sets most of that time.

The bleed and bleed_swing benches now average from 135 ns on, the bleed bench over 40 whole LO cycles that end by 146 ns, where its run stops. Their run time grew by about 2.1 times.

Starting the bleed runs with EN already high (the rig's `idle` at 1) does not shorten this. With no LO the bias node sits at the same level whether EN is high or low, so the loop still starts from the EN-low level and must cover the whole step once the LO has grown. The table gives the error read over 40 LO cycles from each window start, in one run each (nominal, loop on its schematic, the other blocks extracted). A 300 ns run at ff_cold, with an 8 ps step that reads within 0.01 points of the 4 ps step over the first 135 ns, put the settled value at 4.11 %, so the 135 ns window reads 0.02 points high there.

At ss_hot the loop is slower and the node approaches without overshoot, about 1 mV/ns of slew and then a 25 ns time constant. A 300 ns run at ss_hot (nominal) read 2.93 % at 135 ns, 2.80 % at 150 ns and 2.65 % from 210 ns on, so the 135 ns window reads 0.28 points above the settled error there. The bleed comes up from below during that approach, so a sample whose settled bleed is above 0.5 mA would read up to that much low. The worst sample of the row is at ff_cold, where the window is settled.

| Window start | 60 ns | 100 ns | 135 ns | 150 ns | 210 ns and later |
|---|---|---|---|---|---|
| ff_cold, EN low at the operating point | 3.53 % | 4.30 % | 4.13 % | 4.11 % | 4.11 % |
| ff_cold, EN high at the operating point | 3.78 % | 4.31 % | 4.11 % | | |
| ss_hot, EN low at the operating point | 6.17 % | 3.69 % | 2.93 % | 2.80 % | 2.65 % |

The window later moved to 170 ns, with a pause there that sends the run on to 310 ns when the bleed still moves between two windows (see the notes on the bleed run's time and on the bleed window after enable).
