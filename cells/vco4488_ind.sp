.subckt vco4488_ind TP TN CT VSS

* winding resistance
* TopMetal2 sheet resistance has TC1RSTM2 = 3800 ppm/K in the SG13G2 Process
* Specification, section 2.13 (Resistances, Line Width Deltas, Temperature
* Coefficients). Its T0 of 300 K is taken as tnom = 27 C.
.model vco4488_ind_tm2 r tc1=3.8e-3 tnom=27
rwindp TP windp vco4488_ind_tm2 r=0.96             $ with the substrate, q 10.0 at 4.5 ghz and 27 c
rwindn windn TN vco4488_ind_tm2 r=0.96             $ same as rwindp

* halves with their coupling, 2 x 0.3125 nH x (1 + 0.6) = 1.0 nH across TP-TN
lhalfp windp CT 0.3125n
lhalfn CT windn 0.3125n
kwind lhalfp lhalfn 0.6                            $ typical for a symmetric centre-tapped spiral

* interwinding capacitance
cwind TP TN 10f

* oxide and substrate, each end
* the substrate takes about a fifth of the loss at 27 C and has no temperature
* coefficient, which puts Q at 12.2 at -40 C and 8.7 at 85 C
coxp TP subp 150f                                  $ winding over field oxide, one end
rsubp subp VSS 236                                 $ near 1 / (w cox) for the most loss
csubp subp VSS 10f
coxn TN subn 150f                                  $ same as coxp
rsubn subn VSS 236
csubn subn VSS 10f

.ends vco4488_ind
