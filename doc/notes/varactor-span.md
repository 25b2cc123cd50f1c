# Varactor span after the fixed tank capacitance

With 200 um varactors the core and bank left the tank at about 1.9 pF a node, so the tank ran near 5.2 GHz (schematic transient) at capacitor code 4 and 0.6 V. Adding the fixed capacitance that brings it to 4488 MHz dilutes the varactor swing, and the span of one code over 0.2 to 1.0 V fell to about 10.8%, under the 12% that the trim needs at ss_cold. The varactors were then widened to 290 um (L 0.5 um) and the fixed capacitance cut to match.

The span that the margins need is set by where the C-V step sits, not by its total. The step moves about 0.1 V up at ss, -40 C and 0.1 V down at ff, 85 C, so a single step centred on 0.6 V gave a 14% span at code 4 and still left the range above mid-tune short at the ff, wcs passives, 85 C crossing. The three-section varactor (120, 20 and 120 um a side, see the note on varactor sections) gives a span of 13.1% at CAP 4 and margins of 6.8% below and 6.2% above 4488 MHz at tt, and 14.1% at CAP 2 with margins of 7.5% and 6.6% at the ff, wcs passives, 85 C crossing (trim bench with the tail target at 6.93 mA, schematic). The fixed capacitors are 33 fF each and put CAP 4 at 4465 MHz at 0.6 V at tt.
