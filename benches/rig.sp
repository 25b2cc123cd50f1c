* the whole circuit in its bench, set by the parameters tune, idle, enable and seed
.include cells/vco4488_ind.sp
.include cells/vco4488.sp
.include benches/mixer_quad.sp
.include benches/references.sp

* EN steps from idle to enable at t = 0, behind 100 ohm
ven en_s 0 pulse({vdd * idle} {vdd * enable} 0 100p 100p 1 2)
ren en_s en 100
xdut vdd 0 vtune en cap2 cap1 cap0 tail3 tail2 tail1 tail0 iref vbvar vbsw vbbuf lop lon vco4488

* the tank's dc level, because in a few mismatch draws gmin stepping otherwise finds an operating
* point with amperes in VDD, from which the transient cannot start
.nodeset v(xdut.tp)={vdd} v(xdut.tn)={vdd}
xload lop lon vddq 0 mixer_quad

* tank imbalance of {seed} volts at the enable edge
* the charge goes in as a 90 ps pulse across the tank's 1.257 pF, because an .ic on the
* tank nodes would also start a dc current in the inductor and seed the tank about 14 times harder
iseed xdut.tn xdut.tp pulse(0 {seed * 1.257p / 90p} 0 10p 10p 80p 1 1)
