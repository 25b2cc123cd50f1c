* the whole circuit in its bench, set by the parameters cap, tail, tune, idle, enable and seed
.include cells/vco4488_ind.sp
.include cells/vco4488.sp
.include benches/mixer_quad.sp
.include benches/references.sp

* EN steps from idle to enable at t = 0, codes static, each behind 100 ohm
ven en_s 0 pulse({vdd * idle} {vdd * enable} 0 100p 100p 1 2)
ren en_s en 100
vcap0 cap0_s 0 {vdd * (cap - 2 * floor(cap / 2))}
vcap1 cap1_s 0 {vdd * (floor(cap / 2) - 2 * floor(cap / 4))}
vcap2 cap2_s 0 {vdd * floor(cap / 4)}
rcap0 cap0_s cap0 100
rcap1 cap1_s cap1 100
rcap2 cap2_s cap2 100
vtail0 tail0_s 0 {vdd * (tail - 2 * floor(tail / 2))}
vtail1 tail1_s 0 {vdd * (floor(tail / 2) - 2 * floor(tail / 4))}
vtail2 tail2_s 0 {vdd * (floor(tail / 4) - 2 * floor(tail / 8))}
vtail3 tail3_s 0 {vdd * floor(tail / 8)}
rtail0 tail0_s tail0 100
rtail1 tail1_s tail1 100
rtail2 tail2_s tail2 100
rtail3 tail3_s tail3 100

xdut vdd 0 vtune en cap2 cap1 cap0 tail3 tail2 tail1 tail0 iref vbvar vbsw vbbuf lop lon vco4488
xload lop lon vddq 0 mixer_quad

* tank imbalance of {seed} volts at the enable edge
* the charge goes in as a 90 ps pulse across the tank's 1.257 pF, because an .ic on the
* tank nodes would also start a dc current in the inductor and seed the tank about 14 times harder
iseed xdut.tn xdut.tp pulse(0 {seed * 1.257p / 90p} 0 10p 10p 80p 1 1)
