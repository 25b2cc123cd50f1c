# Quad switch headroom

With the quad switches at w=10u l=0.13u and their p-well on VSS, the switch gate-source voltage at 0.25 mA was 0.70 V at tt and 0.76 V at ss_cold, because the common source sits 0.42 to 0.78 V above the substrate. The gates then had to sit above VDD to bring the bleed current down to 0.5 mA, which no buffer with loads to VDD can deliver.

Each switching pair was moved into its own isolated p-well tied to its common source, and the switches grew to w=40u l=0.3u, where the reverse short-channel shift also lowers the threshold. The gate-source voltage at 0.25 mA is now 0.42 V at tt, 0.51 V at ss_cold and 0.40 V at ff_cold (schematic, DC sweep of one switch). The replica in vco_cmloop follows the same device at 1/5 scale.

The cost is gate capacitance, about 55 fF a switch, which holds the buffer's gain near 1.0 (see the note on buffer gain).
