# Merged fingers and the switch drain capacitance

Magic writes every finger of a transistor as a device of its own, so the extracted bank held 504 single-finger switches and the function bench at tt took 5 min 29 s. `layout/extract.py` now merges the fingers on the same nets and length into one device with the summed w, as, ad, ps and pd and ng set to the finger count, and the same run takes 1 min 28 s.

The two netlists do not simulate alike. With the kit's PSP model, 36 single fingers of 5 um give an off drain 110 fF at 0.9 V, and one device of 36 fingers with the same summed areas and perimeters gives 75 fF, as does the schematic's device with the model's own areas. On the bank bench at tt the off capacitance a side fell from 0.576 pF (Magic's netlist) to 0.503 pF (merged) with the on capacitance unchanged, so the step of one unit rose from 0.086 to 0.096 pF against 0.102 pF on the schematic. The function bench at tt (bank and tail extracted) went from 4452.3 to 4481.5 MHz and from 0.819 to 0.813 Vppd. The merged netlist is the one that the kit's model expects, because the kit's own comment asks the extractor to give ng with the total areas, and it is the one that every bench now simulates.
