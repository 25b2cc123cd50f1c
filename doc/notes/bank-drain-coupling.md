# Bank off-drain capacitance after extraction

The first drawn bank kept the generator's Metal2 on every source and drain finger of the switches. Extracted, each off drain carried 62 fF to VSS against the 8 fF that the schematic estimated, mostly finger-to-finger coupling to the grounded sources, and the on-to-off step of one unit fell from 0.102 pF a side (schematic) to 0.079 pF (bank bench, tt, extracted). The switches were redrawn with Metal2 only under the drain and source straps, which leaves 36 fF on each drain and a step of 0.086 pF. The step is still 16% under the schematic's, so the code span of the bank is smaller once it is extracted, and the trim's margins must be read on the extracted bank.
