# Tuning slope at mid-tune

The inversion-mode varactor's C-V step is narrow, about 0.3 V wide between depletion and inversion, and a gate on VBVAR (0.25 V) puts its steepest point at VTUNE 0.6 V. With one section a side the schematic tank transient at tt, code 4, gave 4628.2 MHz at 0.5 V and 4349.2 MHz at 0.7 V, a slope of 1395 MHz/V. Longer or shorter channels and narrower fingers neither widen nor move the step (L of 0.13 to 5 um and fingers of 1 to 10 um were tried in a small-signal C-V at tt), so the slope is set by how the gates are biased.

The core now splits each varactor into three sections whose gates sit on VSS, VBVAR and a 0.55 V tap between VBSW and VBVAR (see the note on varactor sections), so the steps fall near VTUNE 0.35, 0.6 and 0.9 V and overlap. The slope at 0.6 V is 676 MHz/V at tt and 526 MHz/V at ss_hot (pn bench, schematic), close to the average over the range that the span allows. A bias resistor's frequency noise depends on which sections it reaches, so the phase-noise bench weights each section's gate-to-well voltage by that section's own slope.
