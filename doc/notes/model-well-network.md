# Model well network

The model bench used to fit the varactor well's feed (rwell) and return (cwell) from the well's ripple at 25 MHz with 0 and 100 Ohm on VTUNE. The two readings differ by under 2 %, so the solve is ill-conditioned, and at tt it returned 12.6 kOhm and 1.19 pF against the drawn 1.6 kOhm (three 4.8 kOhm rppd in parallel) and 8.4 pF (three 2.8 pF cap_cmim). The product was close, so the mid-tune spur looked right, but the VTUNE source weighed eight times too little against the feed and the network's step response was wrong. VTUNE also carried no current, because the model put the source impedance inside the feed as a parameter.

The bench now reads every rppd between VTUNE and the well and every cap_cmim between the well and VDD from the core in the simulated netlist, and measures them alone at the corner (DC resistance of the feed, capacitance of the return at 25 MHz), so they follow the res and cap corners. The bench stops if a passive on the well is neither, so a feed split through an inner node cannot be missed. In the model the feed runs from the VTUNE pin to the well and the return from the well to VDD, and every spur instance has its own source resistor. The drawn network is then checked against the well's own ripple from the AC run, with the varactors tied to their gates' ripple.

| Run (model bench, extracted core) | rwell | cwell | well ripple error, worse source end |
|---|---|---|---|
| before, fitted, tt | 12.56 kOhm | 1.193 pF | |
| now, drawn, tt | 1592.5 Ohm | 8.497 pF | 0.90 % |
| now, drawn, ss_cold | 1734.7 Ohm | 9.342 pF | 0.85 % |
| now, drawn, ss_hot | 1769.4 Ohm | 9.346 pF | 0.84 % |
| now, drawn, ff_cold | 1421.5 Ohm | 7.647 pF | 0.96 % |

The planted fault that leaves one of the three return capacitors in the core (schematic and drawing) now reads a return of 2.832 pF at tt, and the model's spur rises to -27.7 dBc there (model bench on a patched copy, extracted).
