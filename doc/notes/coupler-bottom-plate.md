# Coupler bottom plates on the varactor gates

The first drawing of the three-section core put every coupler's bottom plate on the Metal5 tank bus, as the two-section core had. The kit's cap_cmim model holds no bottom-plate capacitance, so the extracted core carried 77 fF from each tank node to VSS against none on the schematic, most of it the bottom plates of the three couplers on that side.

Every coupler is now turned over. Its top plate reaches the tank bus through the Metal5 island beside it, and its bottom plate drops from its tab to the section's gate track, so the bottom plate's load to the substrate falls on the varactor gate, where it acts as part of the gate shunt. In the schematic the couplers take the tank node first (top plate) and the gate second, as drawn. Extracted, each tank node then carries 41.6 fF to VSS, and each gate gains to VSS what the tank lost.

| Section | Gate to VSS, bottom plate on the tank | Gate to VSS, bottom plate on the gate | Added to the gate | Shunt before | Shunt now |
|---|---|---|---|---|---|
| low | 17.0 fF | 33.4 fF | 16.4 fF | 6.5 um, 64.4 fF | 5.6 um, 47.9 fF |
| middle | 8.3 fF | 11.0 fF | 2.7 fF | none | none |
| high | 19.8 fF | 36.1 fF | 16.3 fF | 6.1 um, 56.8 fF | 5.14 um, 40.4 fF |

The low and high shunts were cut by their couplers' bottom-plate capacitance, so the ripple balance of the schematic holds on the extracted core. The middle section has no shunt to give up, so its gate carries 2.7 fF more than the schematic. The gate capacitances above are the extracted wiring of the core (Magic, both sides within 0.3 fF), and the remaining gate load to VSS (17 to 20 fF for the outer sections) is the gate track, the drops and the shunt's wiring, which was already there before the flip.

## Ripple share on the extracted core

With the core, the bank and the tail extracted, the ripple bench at tt with no mismatch gives a worst share of 0.0139 with 100 Ohm on VTUNE and 0.0150 with 0 Ohm (10.4 and 11.2 MHz/V at 745 MHz/V), against 0.0126 and 0.0126 (11.4 and 11.3 MHz/V at 899 MHz/V) on the schematics. By section the extracted shares are 0.0120 and 0.0101 (low), 0.0136 and 0.0148 (middle) and 0.0139 and 0.0114 (high), so the drawn core is no longer balanced to the schematic's degree. The drawn wiring couples the well 61 fF to VDD and 49 fF to VBVAR, and each gate 4 to 8 fF to the VBSW track beside the gate row, none of which the schematic holds. The balance of 0.0099 and 0.0096 recorded for the three sections was trimmed with wire loads on the gates and 155 fF on the well, which the schematic no longer carries, and with those loads gone and the original shunts the schematic core gives 0.0142 at both source impedances.
