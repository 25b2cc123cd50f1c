# Ripple share after the varactor split

With every gate resistor at 14 ns against the well's Rt Ct, the first ripple run of the split core left 0.027 of a 25 MHz supply ripple across the lower sections with 100 Ohm on VTUNE and 0.021 with 0 Ohm, 24 MHz/V with a slope of 890 MHz/V (ripple bench, tt, schematic). Two causes added. The well carries about 1.5% of Ct in junction and wire load to VSS, so it follows the supply less than the gates do, and the lower gates' bias has no path through the VTUNE source, so the source moves their match by twice as much as the upper gates', whose dividers reach VTUNE.

Each gate now carries a cap_cmim to VSS in the well's proportion (137 fF on an upper gate, 53 fF on a lower one), and the gate resistors were trimmed to centre the match on 50 Ohm of VTUNE source. Rt went from 1 kOhm to 1.6 kOhm at the same 14 ns, which cuts the share that the source's 0 to 100 Ohm can move by a third at the cost of about 2 dB on the Rt term. The bench then gives 11.7 and 12.7 MHz/V at tt and 18.1 and 15.9 MHz/V at ff_cold (100 and 0 Ohm), where the shorter time constants of bcs passives leave the least room.
