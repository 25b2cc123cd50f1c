# Tail filter capacitor and the MIM area rule

The gate-line filter's capacitor was first drawn as one cap_cmim of 115 by 115 um, as in the schematic. Magic's generator clamps each side at 30 um without an error, so the first GDS held a 30 um capacitor. With the clamp lifted the 115 um device failed the kit's rule MIM.g, which allows 5625 um2 for one MIM device (`signoff run signoff/vco_tail.toml`, drc). LVS compares cap_cmim by area and perimeter, so no set of parallel drawn devices can stand for one 115 um device. The schematic now holds the capacitor as three cap_cmim of 66.4 by 66.4 um in parallel (13227 um2 against 13225 um2), and the layout draws them in a row over the tail.

The first drawing of those three capacitors put one top-plate stub on the same Metal4 column as the stub of cnb, which shorted NF to NB. LVS reported the filter resistor with both ends on NB (`signoff extract signoff/vco_tail.toml vco_tail`). The filter capacitors are now spaced 5 um apart, which keeps their stubs between those of the smaller capacitors.
