# Common-mode loop OTA output range

The first loop of the coupled LO path kept the PMOS-input OTA on the replica source and the reference node, and drove the gate of the bias-node PMOS from its output. At ff transistors, wcs passives, 85 C and 1.08 V with EN low the OTA's output stopped at 0.73 V, 20 mV under its tail node, while the PMOS needed a higher gate to cut its current to 39 uA. The replica source then sat 72 mV above the reference, about 11% of bleed current (schematic, cmloop bench at that crossing). The same OTA had to reach down to 0.37 V at ss transistors, bcs passives, -40 C and 1.08 V, where the PMOS runs in triode 19 mV under VDD. The tail node follows the reference drop, which is 0.53 to 0.65 V under VDD, so no PMOS input pair covers both ends.

The OTA now has NMOS inputs on taps of the replica bleed resistor and the reference resistor, 4k from VDD of their 6k, and a PMOS mirror. The inputs sit 0.35 to 0.44 V under VDD, and the output can swing from about 0.1 V above the tail node to 0.1 V under VDD. A first try with a w=4u l=6u PMOS mirror needed 0.76 V of source-gate voltage at 5 uA and pulled its drains down onto the tail node, so the mirror is now w=32u l=2u in weak inversion. The tap passes two thirds of the replica's source movement, which costs 3.5 dB of loop gain.
