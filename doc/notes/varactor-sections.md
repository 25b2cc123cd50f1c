# Varactor sections and their gate bias

Each varactor is split into an upper and a lower section. The lower section's gate is held at VSS, which centres its C-V step near VTUNE 0.35 V at tt. The upper section's gate sits at the midpoint of VTUNE and VBVAR, so it moves with half of VTUNE, and its step is twice as wide and centred near 0.95 V. At VTUNE 0.6 V the two gates are about 0.42 V apart and the steps overlap, so the slope at mid-tune falls to 759 MHz/V at tt and 619 MHz/V at ss_hot (pn bench, CAP 4, TAIL 8, schematic), against 1100 to 1525 MHz/V with one section on VBVAR.

Sections biased from VBVAR and VSS alone do not lower the slope. With its gate on VBVAR the step is already centred at VTUNE 0.6 V, and a gate on VSS or on a divider between them only puts another step lower down. The range above mid-tune then rests on the VBVAR section alone, and at ff transistors, wcs passives and 85 C, where the step moves about 0.1 V lower, that section needs the full width of today's varactor for a 4% margin plus half an LSB. A fit of the small-signal C-V at each corner, averaged over the gate swing, gave a worst slope near 1730 MHz/V for those margins with the VBVAR section alone, and adding a VSS section raised it. A bias above VBVAR can only come from VTUNE or VDD, and one from VDD moves the frequency with the supply.

The upper gates' dividers draw (VTUNE - VBVAR) / 6.6 kOhm each from VTUNE into VBVAR, 106 uA for both at VTUNE 0.6 V and 227 uA at 1.0 V. The VTUNE driver must source it and the VBVAR reference must sink it. With 100 Ohm on both pins, VTUNE falls and VBVAR rises by the same amount (23 mV at 1.0 V), so the upper gates' midpoint holds and only the well follows VTUNE's drop.
