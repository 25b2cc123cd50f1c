vco4488 function at cap 4, tail 8, vtune 0.6 V
.param cap=4 tail=8 tune=0.6 idle=0 enable=1 seed=1m
.include benches/rig.sp
.include benches/codes.sp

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
