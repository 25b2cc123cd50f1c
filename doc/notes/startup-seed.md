# Start-up seed from an initial condition

The first benches set the 1 mV tank imbalance with `.ic` on the tank nodes. The operating point then holds the two nodes 1 mV apart across an inductor that is a short at DC, so about 0.5 mA flows in each half when the transient starts. That current rings the tank at about 14 mV, not 1 mV. The growth window of the trim bench, which started 1 ns after enable, then fell after the 0.6 V point at three of the four corners (`signoff run`, schematic), and the start-up delays read about 1.3 ns short.

The seed is now a charge, a 90 ps current pulse across the tank at the enable edge sized for 1 mV on the nominal 1.257 pF, with no inductor current. The envelope time constant is fitted from 5 mV to 0.15 V of tank swing, where growth is still exponential.
