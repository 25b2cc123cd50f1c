# Buffer tail headroom

The buffer tail was first built as cascoded units on NB and NC. In schematic transients with the pair gates on VBBUF (0.8 V), the pair's common source sat at 0.16 V at tt and about 0.17 V at ss_cold even with a w=48u l=0.2u pair, while the cascode needs about 0.25 V. The cascode was crushed into triode.

The tail is now 40 plain units on NB, whose drains need only about 0.1 V. Its current runs about 15% above 40 x 50 uA (2.3 to 2.5 mA in the same runs), because the units see 0.18 to 0.27 V against the tail reference's 0.15 V and have no source switch. A cascoded tail would need VBBUF near 0.95 V at ss_cold.
