vco4488 function at cap 4, tail 8, vtune 0.6 V
.include cells/vco4488_ind.sp
.include cells/vco4488.sp
.include benches/mixer_quad.sp

.param tune=0.6
.include benches/references.sp

* codes and enable
ven en_s 0 pulse(0 {vdd} 0 100p 100p 1 2)
ren en_s en 100
vhi hi_s 0 {vdd}
rc2 hi_s cap2 100
rt3 hi_s tail3 100
rc1 cap1 0 100
rc0 cap0 0 100
rt2 tail2 0 100
rt1 tail1 0 100
rt0 tail0 0 100

xdut vdd 0 vtune en cap2 cap1 cap0 tail3 tail2 tail1 tail0 iref vbvar vbsw vbbuf lop lon vco4488
xload lop lon vddq 0 mixer_quad

* 1 mV tank imbalance at the enable edge
.ic v(xdut.tp)={vdd+0.5m} v(xdut.tn)={vdd-0.5m}

.tran 2p 40n 0 4p
.save v(lop) v(lon)
.control
run
let lo = v(lop) - v(lon)
meas tran tcycles trig lo val=0 td=25n rise=1 targ lo val=0 td=25n rise=41
meas tran lo_max max lo from=30n to=40n
meas tran lo_min min lo from=30n to=40n
let freq_mhz = 40 / tcycles / 1e6
let lo_vppd = lo_max - lo_min
print freq_mhz lo_vppd
.endc
.end
