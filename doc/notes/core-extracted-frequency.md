# Frequency with the core extracted

With the bank, the tail and the buffer extracted and the core on its schematic (no wire loads), the function bench at tt (CAP 4, TAIL 8, VTUNE 0.6 V) gives 4400.3 MHz. With the drawn core extracted as well it gives 4336.4 MHz, which misses the function_typical row (at least 4353 MHz) by 17 MHz (`signoff sim signoff/vco4488.toml function --corner tt`, extracted).

The core bench (`benches/core.sp`) puts 1502 fF on each tank node at tt against 1435 fF on the schematic. Of the drawn wiring, 83 fF a side goes to VSS, and most of that is the couplers' bottom plates, which are on TP and TN and face the substrate over about 8200 um2 a side. The kit's cap_cmim model holds no bottom-plate capacitance, so this load is real and the schematic's 30 fF estimate was low. Turning each coupler over, with its bottom plate on the varactor gate, would move that load onto the gate node, where the gate shunt capacitor could give up the same amount. That is a change of the core's schematic, because LVS takes the top plate first.

The couplers were then turned over, with their bottom plates on the gates and the outer sections' shunts reduced by the same 16 fF (`doc/notes/coupler-bottom-plate.md`). With the three-section core extracted the tank node carries 1432 fF against 1373 fF on the schematic at tt, and with every drawn block extracted the function bench gives 4449.4 MHz and 0.93 Vppd at tt, inside the function_typical row. The coupling capacitors under 1 fF are grounded in the extraction, which moved that figure by 0.4 MHz.
