# Ripple share across the varactor sections

With every gate resistor at 14 ns against the well's Rt Ct, the first ripple run of the two-section core left 0.027 of a 25 MHz supply ripple across the lower sections with 100 Ohm on VTUNE and 0.021 with 0 Ohm, 24 MHz/V with a slope of 890 MHz/V (ripple bench, tt, schematic). The well carries junction and wire load to VSS, so it follows the supply less than the gates do, and a gate whose bias has no path through the VTUNE source sees that source move its match by twice as much as a gate that reaches VTUNE. Shunt capacitors on the gates in the well's proportion, and Rt raised from 1 kOhm to 1.6 kOhm at the same 14 ns, brought that core to 18.1 and 15.9 MHz/V at ff_cold (100 and 0 Ohm), with 19.6 MHz/V over 12 mismatch samples.

The three fixed-reference sections first took the same rule, a shunt and wire load of 1.8% of each coupler. That left 0.018 and 0.030 across the middle section at tt, and 23.0 MHz/V with 0 Ohm on VTUNE (ripple bench, tt, 12 samples, schematic). The middle gate's coupler and Rg differ from the others by a factor of four, and its bias shares VBVAR's 100 Ohm with the high sections' taps, so no single proportion balances all three. Each section's shunt and Rg were then trimmed from the complex share of an AC run at tt until the shares with 100 and 0 Ohm on VTUNE were equal and opposite. The middle section ended with no shunt at all and a larger coupler (0.94 pF) in its place.

| Ripple bench, schematic | Share, 100 Ohm | Share, 0 Ohm | MHz/V, 100 Ohm | MHz/V, 0 Ohm |
|---|---|---|---|---|
| tt, 2 samples | 0.0099 | 0.0096 | 8.2 | 8.0 |
| ff_cold, 12 samples | 0.0127 | 0.0128 | 12.0 | 12.1 |

The remaining share, about 0.009 at tt, is what 0 to 100 Ohm of VTUNE source moves in Rt Ct, and only a longer Rt Ct or a larger Rt would lower it.
