# Varactor sections under the tank's swing

The first model took each varactor section's capacitance from the small-signal C-V curve at its static voltage. At tt (extracted) it matched the transistors at 0.6 V, through the correction fitted at code 0, but its span at CAP 4 over 0.2 to 1.0 V was 14.4 % against the 11.8 % that the trim bench reads on the transistors. Each section carries 0.85 to 0.93 of the tank's swing of about 0.68 V peak differential, which is wider than the 86 mV of its C-V step, so the tank sees the step averaged over the cycle and the tuning curve flattens at its ends.

The model now averages each section's step over its own share of the tank's swing, weighted as the fundamental current weighs it, with the swing taken from the transistor transient at code 0 and scaled by tail current and by each code's tank loss from the AC runs. The span at CAP 4 then reads 12.5 % at tt, and within 1.3 % of span of the trim bench's figure at the four locked corners.
