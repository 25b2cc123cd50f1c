* vco4488_ind: lumped centre-tapped inductor, 1.0 nH differential

.subckt vco4488_ind TP TN CT VSS

* top metal winding resistance
* TopMetal2 sheet resistance temperature coefficient TC1RSTM2 = 3800 ppm/K, from
* the SG13G2 Process Specification, section 2.13 (Resistances, Line Width Deltas,
* Temperature Coefficients), referred to 27 C as that document's T0 of 300 K.
.model vco4488_ind_tm2 r tc1=3.8e-3 tnom=27

* halves, 0.3125 nH each with k 0.6, so 2 x 0.3125 x 1.6 = 1.0 nH across TP-TN
rwindp TP windp vco4488_ind_tm2 r=0.96
lhalfp windp CT 0.3125n
lhalfn CT windn 0.3125n
kwind lhalfp lhalfn 0.6
rwindn windn TN vco4488_ind_tm2 r=0.96

* interwinding capacitance
cwind TP TN 10f

* oxide to substrate, each end
* the substrate network takes about a fifth of the loss at 27 C and has no
* temperature coefficient, which gives Q 12.2 at -40 C and 8.7 at 85 C
coxp TP subp 150f
rsubp subp VSS 236
csubp subp VSS 10f
coxn TN subn 150f
rsubn subn VSS 236
csubn subn VSS 10f

.ends vco4488_ind
