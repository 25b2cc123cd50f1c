# Common-mode loop gain

The loop-break bench gives a phase margin of 63 deg at tt and 73 deg at ss_cold, but a low-frequency loop gain of only 35 dB at tt and 24 dB at ss_cold, against 40 dB (schematic, benches/cmloop.sp). Lengthening the OTA to l=2u inputs and an l=6u mirror added 4 dB at tt.

The shortfall is outside the OTA. The PMOS loads sit 0.14 to 0.18 V under VDD and run in triode, so the gain from PCTL to the LO common mode is near 0.8. At ss_cold PCTL also falls to 0.26 V, which pushes the OTA's output mirror into triode. Both follow from the LO common mode that the quad needs (see the note on buffer gain). The offset that the finite gain leaves is 1 to 5 mV between the replica and the reference, or 0.2 to 0.8% of bleed current.
