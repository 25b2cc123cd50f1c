# Bleed run with no operating point

In the first clean-clone run with the redrawn tail, the bleed bench's run at ss_cold, mismatch sample 4, stopped with "Timestep too small; initial timepoint: trouble with node vdd#branch". Its operating point had come out of dynamic gmin stepping with 2.55 A in VDD and 11.6 mA circulating through the inductor's halves, a solution that no transient can start from. The other 50 runs of the row were sound.

The rig now gives the tank nodes a nodeset at VDD, their DC level through the centre tap. The same run then found an operating point with 7 mA in VDD and read 3.98 % (`signoff sim signoff/vco4488.toml bleed --corner ss_cold --samples 4`, extracted). The nodeset only guides the operating-point search, and the function bench at tt read 4437.0 MHz and 0.908 Vppd with it, as without it.

The nodeset moved the model bench's fitted parameters slightly, and in the next clean-clone run the model's codes deck at ff_cold stopped on its first step ("timestep too small", vdd#branch) with an ideal source on VDD. The model decks now feed VDD through 1 mOhm, and the same deck runs (model bench at ff_cold, `signoff sim`, model agreement 0.165 %).
