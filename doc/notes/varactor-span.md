# Varactor span after the fixed tank capacitance

With 200 um varactors the core and bank left the tank at about 1.9 pF a node, so the tank ran near 5.2 GHz (schematic transient) at capacitor code 4 and 0.6 V. Adding the fixed capacitance that brings it to 4488 MHz dilutes the varactor swing, and the span of one code over 0.2 to 1.0 V fell to about 10.8%, under the 12% that the trim needs at ss_cold. The varactors were widened to 290 um (L 0.5 um) and the fixed capacitance cut to match. Schematic transients at tt then give spans of 16.5%, 14.0% and 12.5% at codes 0, 4 and 7.
