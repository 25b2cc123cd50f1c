# Tuning slope at mid-tune

The inversion-mode varactor's C-V step is narrow, about 0.3 V wide between depletion and inversion, and the 0.25 V gate bias puts its steepest point at VTUNE 0.6 V. The schematic tank transient at tt, code 4, gives 4628.2 MHz at 0.5 V and 4349.2 MHz at 0.7 V, a slope of 1395 MHz/V against the 840 MHz/V of the phase-noise budget. The span of one code (14.0% at code 4) is as planned, but most of it falls between 0.5 and 0.7 V. Longer or shorter channels do not widen the step (L of 0.5, 2 and 5 um give the same step, and 0.13 um only cuts the capacitance ratio), so this is not fixed in the core. The FM terms of Rg, Rt and the reference sources rise by about 4.4 dB at this slope. The larger tank swing (1.32 V peak-to-peak differential at tt against the 0.8 V of the budget) gains more than that on the tank term, and the phase-noise bench decides whether the total holds.
