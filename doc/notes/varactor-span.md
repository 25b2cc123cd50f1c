# Varactor span after the fixed tank capacitance

With 200 um varactors the core and bank left the tank at about 1.9 pF a node, so the tank ran near 5.2 GHz (schematic transient) at capacitor code 4 and 0.6 V. Adding the fixed capacitance that brings it to 4488 MHz dilutes the varactor swing, and the span of one code over 0.2 to 1.0 V fell to about 10.8%, under the 12% that the trim needs at ss_cold. The varactors were then widened to 290 um (L 0.5 um) and the fixed capacitance cut to match.

The span that the margins need is set by where the C-V step sits, not by its total. The step moves about 0.1 V up at ss, -40 C and 0.1 V down at ff, 85 C, so a single step centred on 0.6 V gave a 14% span at code 4 and still left the range above mid-tune short at the ff, wcs passives, 85 C crossing. The split varactor (240 um upper and 100 um lower sections a side, couplers at 2.5 times each section's largest capacitance) gives 12.6% at code 4 and margins of 6.0% below and 6.5% above 4488 MHz at tt (trim bench, schematic). The pair was narrowed from 150 to 90 um, which took about 0.1 pF a node off the tank, and the fixed capacitors went down to 21 fF each to put code 4 at 4468 MHz at 0.6 V.
