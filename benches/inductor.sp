vco4488 inductor model at 4.5 GHz

.include cells/vco4488_ind.sp

* differential current drive, centre tap and substrate grounded
xind tp tn 0 0 vco4488_ind
iinp 0 tp dc 0 ac 1
iinn 0 tn dc 0 ac 1 180

.save v(tp) v(tn)

.control
ac lin 1 4.5e9 4.5e9
let zdiff = v(tp) - v(tn)
let ind_q = imag(zdiff) / real(zdiff)
let ind_l_nh = 1e9 * imag(zdiff) / (2 * pi * 4.5e9)
let ind_rp_ohm = 1 / real(1 / zdiff)
print ind_q ind_l_nh ind_rp_ohm
.endc

.end
