# Quad transconductor current in the bleed benches

The bench quad took its transconductor bias from a diode-connected finger at its own gate voltage, about 0.5 V, while the transconductors themselves sit at the switch sources, 0.43 V at ss_hot and 0.77 V at ff_cold. Channel-length modulation at l = 0.5 um then gave them 1.126 mA at ff_cold in place of the 1.0 mA that the quad is specified with (EN-low operating point, every block extracted). The switches carried 21 % more than the replica's scaled current, their common source sat 13 mV under the replica's, and the bleed read 3.4 % high with EN low. The replica itself was within 0.7 % of its 100 uA there.

The bench mirror's reference finger now sits at the transconductors' mean drain voltage, copied by an ideal source, and an ideal amplifier sets the gate for 125 uA in one 5 um finger of the 40 um, eight-finger devices. The transconductors then carry 1.000 mA at every corner, and the EN-low bleed error reads +0.73 % at ff_cold and -2.36 % at ss_hot, against +3.38 % and -2.66 % before (operating points, every block extracted). The remaining ss_hot error is the reference current, 2.6 % low there. Of that, 1.4 % is the 1 MOhm that the benches put across IREF and 1.1 % is the reference unit's drain voltage, which sits 5 mV under the tail reference branch's.

An integrator's mixer shifts the bleed by about 2.4 % for a 12 % error in its transconductor current, through the switches' gate-source voltage.

The servo was later replaced by a diode-connected finger of the transconductors' own geometry, with its own mismatch, as a mixer's bias is built (see the note on the quad transconductors on a bias mirror).
