vco4488 supply ripple across the varactors at 25 MHz

.include cells/vco4488_ind.sp
.include cells/vco4488_core.sp

* supply with a common-mode ripple
vdd vdd 0 dc {vdd} ac 1

* tank on the inductor, pair biased from an ideal tail
xind tp tn vdd 0 vco4488_ind
xcore tp tn tail vtune vbvar vdd 0 vco4488_core
itail tail 0 3.6m

* second copy with VTUNE driven straight from its source
xind0 tp0 tn0 vdd 0 vco4488_ind
xcore0 tp0 tn0 tail0 vtune0 vbvar0 vdd 0 vco4488_core
itail0 tail0 0 3.6m

* references behind 100 ohm
vtune vtune_s 0 0.6
rtune vtune_s vtune 100
vbvar vbvar_s 0 0.25
rbvar vbvar_s vbvar 100
vtune0 vtune0 0 0.6
vbvar0 vbvar0_s 0 0.25
rbvar0 vbvar0_s vbvar0 100

.save v(vdd) v(xcore.gatep) v(xcore.gaten) v(xcore.well) v(xcore0.gatep) v(xcore0.gaten) v(xcore0.well)

.control
ac lin 1 25e6 25e6
let ripple_p = mag(v(xcore.gatep) - v(xcore.well)) / mag(v(vdd))
let ripple_n = mag(v(xcore.gaten) - v(xcore.well)) / mag(v(vdd))
let ripple_ratio = (ripple_p + ripple_n + abs(ripple_p - ripple_n)) / 2
let ripple0_p = mag(v(xcore0.gatep) - v(xcore0.well)) / mag(v(vdd))
let ripple0_n = mag(v(xcore0.gaten) - v(xcore0.well)) / mag(v(vdd))
let ripple_ratio_vtune0 = (ripple0_p + ripple0_n + abs(ripple0_p - ripple0_n)) / 2
print ripple_ratio ripple_ratio_vtune0
.endc

.end
