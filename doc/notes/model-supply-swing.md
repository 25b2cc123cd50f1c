# Supply path through the tank's swing

The model whose supply paths were the varactors' share of the ripple, the bank's off drains and the static paths gave -58.8 and -71.2 dBc at tt, CAP 4, with 0 and 100 Ohm on VTUNE, where the transistor ripple transient (`make spur-transistor`, extracted) gives -53.1 and -52.1 dBc. The gap held at CAP 7, where no bank drain is off, and with VBSW and VBVAR driven stiffly, so it was neither of those paths. Probe runs of the same transient at tt (extracted, outside the project's benches) showed the tank's swing following VDD by 854 to 955 ppm for 5 mV, four times what the tail current's supply dependence gives, and the varactors' shares in oscillation within 15 % of the AC figures. A 20 mV step of VDD at CAP 7 moved the frequency by -18.8 MHz/V at once, decaying with about 12 ns towards a small positive static value, while the swing rose by 16 to 19 % a volt and stayed.

A change of swing moves the bias of every node that holds charge on a nonlinear capacitance under the carrier, until its bias resistor restores it. The varactors are one such case, because each holds the charge of its C-V curve averaged over the cycle, and that average moves with the swing. The model now holds each section's gates and the well as nodes with their resistors and capacitors, puts the varactors' averaged charge between them, and takes the swing's supply dependence from a 20 mV step of VDD at code 7 and TAIL 8 at the end of its transient (17 % a volt at tt). That left the model at -57.8 and -57.9 dBc at CAP 4. In the transient's window after the supply step the transistors move by -16.7 MHz/V and the model's varactors by -0.8 MHz/V, so most of the effect is held elsewhere. The model therefore carries the rest as a held swing of its own that relaxes with the low section's gate time constant, sized to that step. At tt, CAP 4, it then gives -52.2 and -52.1 dBc at 0 and 100 Ohm, within 1 dB of the transistor transient. Where the rest is held in the circuit has not been found.
