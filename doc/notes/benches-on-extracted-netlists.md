# Benches on extracted netlists

The first clean-clone run with every drawn block extracted ended in SIGNOFF FAIL on benches that had found devices and nets by their schematic names, which the extracted netlists do not keep. The phase-noise bench stopped at "no noise from xcore.xpairp among 139 devices", the pair bench at "no such device or model name n.xdut.xcore.xpairp", the stress bench at v(xdut.xbank.xbit0.drainp), and the trim bench's power items read devices of the tail and the buffer by name. The planted circuit fault, a patch on the bank's schematic, no longer applied, because the bank is simulated from its layout and signoff refused the patched schematic as "not an extraction of this cell".

The phase-noise bench now finds the pair (the core's only NMOS), the gate and well resistors and the tail's gate filter by the nets they touch, joining the segments of a folded resistor into one chain (`noise_roles` in `benches/pn_bench.py`, with tests). The pair bench reads the pair's net conductance from the tank's admittance with the pair on and off. The trim bench takes the tail's current from the inductor's halves and the loop's from its schematic devices, and counts the buffer and the bias branches together. The circuit fault is now a reversed capacitor bus in the top level (`tests/faults/cap_bus_reversed.patch`), which moves CAP 4 to 4714 MHz at tt.

The stress bench still reads the bank's and the buffer's inner nets by the names that Magic gives them (unit 3 of the bank is bit 0, pair2 and pair4 are the buffer's pair). A redraw can change those names, and the deck then fails with an error rather than passing. Labelling those nets in the layout, as the core's gate and well nets are, would make the names stable.

The stress bench has since become a command bench that lists every lv device of the simulated netlist with its own terminal nets, so it no longer depends on the names that Magic gives the inner nets.
