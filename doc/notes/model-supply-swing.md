# Supply path through the tank's swing

The model whose supply paths were the varactors' share of the ripple, the bank's off drains and the static paths gave -58.8 and -71.2 dBc at tt, CAP 4, with 0 and 100 Ohm on VTUNE, where the transistor ripple transient (`make spur-transistor`, extracted) gives -53.1 and -52.1 dBc. The gap held at CAP 7, where no bank drain is off, and with VBSW and VBVAR driven stiffly, so it was neither of those paths. Probe runs of the same transient at tt (extracted, outside the project's benches) showed the tank's swing following VDD by 854 to 955 ppm for 5 mV, four times what the tail current's supply dependence gives, and the varactors' shares in oscillation within 15 % of the AC figures. A 20 mV step of VDD at CAP 7 moved the frequency by -18.8 MHz/V at once, decaying with about 12 ns towards a small positive static value, while the swing rose by 16 to 19 % a volt and stayed.

The cause is the varactors' charge. Under the carrier each varactor holds the charge of its C-V curve averaged over the cycle, and that average moves with the swing. The gates and the well keep their charge for as long as their bias resistors take to restore it, so a change of swing moves the varactors' bias by millivolts for about 14 ns. The model now holds each section's gates and the well as nodes with their resistors and capacitors and puts the varactors' averaged charge between them, and it takes the swing's supply dependence from a 20 mV step of VDD at the end of its transient. At tt, CAP 4, it then gives -52.8 and -52.9 dBc at 0 and 100 Ohm.
