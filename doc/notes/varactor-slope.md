# Tuning slope at mid-tune

The inversion-mode varactor's C-V step is narrow, about 0.3 V wide between depletion and inversion, and a gate on VBVAR (0.25 V) puts its steepest point at VTUNE 0.6 V. With one section a side the schematic tank transient at tt, code 4, gave 4628.2 MHz at 0.5 V and 4349.2 MHz at 0.7 V, a slope of 1395 MHz/V. Longer or shorter channels and narrower fingers neither widen nor move the step (L of 0.13 to 5 um and fingers of 1 to 10 um were tried in a small-signal C-V at tt), so the slope is set by how the gates are biased.

The core now splits each varactor into an upper section, whose gate follows half of VTUNE, and a lower section on VSS (see the note on varactor sections). The slope at 0.6 V is 759 MHz/V at tt and 619 MHz/V at ss_hot (pn bench, schematic), of which the upper sections give 697 and 569 MHz/V per volt across them and the lower sections 410 and 335 MHz/V. The frequency noise of a bias resistor now depends on which sections it reaches, so the phase-noise bench weights each section's gate-to-well voltage by its own slope, found from a VTUNE step and a VBVAR step.
