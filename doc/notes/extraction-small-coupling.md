# Run time of extracted netlists

With the core, the bank, the tail and the buffer extracted, the function bench at tt took 2 min 40 s against 21 s on the schematics, and the ripple bench 9 min 42 s against 20 s. At that rate the bleed row's 48 runs of 150 ns alone would have taken several CPU-hours. Magic writes about 1400 coupling capacitors under 1 fF in these blocks, most of them between the segments of folded resistors and the straps beside them. They hold about 3 % of the wiring capacitance and put many nodes with femtofarads on resistor taps into every transient.

`layout/extract.py` now puts each coupling capacitor under 1 fF to VSS at both of its ends. On the same deck at tt (function, every block but the loop extracted) the frequency moved from 4449.79 to 4449.35 MHz and the LO from 0.927 to 0.930 Vppd, and the run took 28 s in place of 142 s. Dropping those capacitors altogether gave 19 s but moved the frequency by 6 MHz, so they are grounded rather than dropped.
