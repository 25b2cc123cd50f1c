vco4488 supply ripple across the varactors at 25 MHz
.param tune=0.6 cap=4 tail=8 seed=1m

.include cells/vco4488_ind.sp
.include cells/vco4488_core.sp

* supply with a common-mode ripple
vdd vdd 0 dc {vdd} ac 1

* tank at cap 4, tail 8, VTUNE behind 100 ohm
xind tp tn vdd 0 vco4488_ind
xcore tp tn tail vtune vbvar vbsw vdd 0 vco4488_core
xbank tp tn cap2 cap1 cap0 vbsw 0 vco4488_bank
xtail tail en tail3 tail2 tail1 tail0 iref nb nc vdd 0 vco_tail

* second copy with VTUNE driven straight from its source
xind0 tp0 tn0 vdd 0 vco4488_ind
xcore0 tp0 tn0 tailn0 vtune0 vbvar0 vbsw0 vdd 0 vco4488_core
xbank0 tp0 tn0 cap2 cap1 cap0 vbsw0 0 vco4488_bank
xtail0 tailn0 en tail3 tail2 tail1 tail0 iref0 nb0 nc0 vdd 0 vco_tail

* the buffer's and loop's mirror gates on the bias lines
cnb nb 0 0.5p
cnc nc 0 0.5p
cnb0 nb0 0 0.5p
cnc0 nc0 0 0.5p

* references behind their source impedance
vtune vtune_s 0 {tune}
rtune vtune_s vtune 100
vtune0 vtune0 0 {tune}
vbvar vbvar_s 0 0.25
rbvar vbvar_s vbvar 100
vbvar0 vbvar0_s 0 0.25
rbvar0 vbvar0_s vbvar0 100
vbsw vbsw_s 0 0.9
rbsw vbsw_s vbsw 100
vbsw0 vbsw0_s 0 0.9
rbsw0 vbsw0_s vbsw0 100
iref 0 iref 50u
rref iref 0 1meg
iref0 0 iref0 50u
rref0 iref0 0 1meg

* codes and enable behind 100 ohm
.include benches/codes.sp
ven en_s 0 {vdd}
ren en_s en 100

* tank imbalance for the tuning runs, as in the rig
iseed tn tp pulse(0 {seed * 1.257p / 90p} 0 10p 10p 80p 1 1)
iseed0 tn0 tp0 pulse(0 {seed * 1.257p / 90p} 0 10p 10p 80p 1 1)

.save v(vdd) v(tp) v(tn) v(xcore.well) v(xcore0.well)
+ v(xcore.gatelp) v(xcore.gateln) v(xcore.gatemp) v(xcore.gatemn) v(xcore.gateup) v(xcore.gateun)
+ v(xcore0.gatelp) v(xcore0.gateln) v(xcore0.gatemp) v(xcore0.gatemn) v(xcore0.gateup) v(xcore0.gateun)

.control
* share at 0.6 V: the worst gate of each copy against its well
ac lin 1 25e6 25e6
let ratio = 0
let ratio0 = 0
foreach gate gatelp gateln gatemp gatemn gateup gateun
  let part = mag(v(xcore.$gate) - v(xcore.well)) / mag(v(vdd))
  let part0 = mag(v(xcore0.$gate) - v(xcore0.well)) / mag(v(vdd))
  echo share $gate $&part $&part0
  let ratio = ratio + (part - ratio) * (part gt ratio)
  let ratio0 = ratio0 + (part0 - ratio0) * (part0 gt ratio0)
end
set ratio = $&ratio
set ratio0 = $&ratio0

* tuning slope of this tank from 0.55 to 0.65 V, on the 100 ohm copy
alterparam tune = 0.55
reset
tran 2p 16n 0 4p
meas tran lowstart when v(tp)=v(tn) rise=1 td=9n
meas tran lowstop when v(tp)=v(tn) rise=21 td=9n
let flow = 20 / (lowstop - lowstart)
set flow = $&flow
alterparam tune = 0.65
reset
tran 2p 16n 0 4p
meas tran highstart when v(tp)=v(tn) rise=1 td=9n
meas tran highstop when v(tp)=v(tn) rise=21 td=9n
let fhigh = 20 / (highstop - highstart)
let kvco_mhz_per_v = ($flow - fhigh) / 0.1 / 1e6
let ripple_ratio = $ratio
let ripple_ratio_vtune0 = $ratio0
let ripple_mhz_per_v = ripple_ratio * kvco_mhz_per_v
let ripple_vtune0_mhz_per_v = ripple_ratio_vtune0 * kvco_mhz_per_v
print ripple_ratio ripple_ratio_vtune0 kvco_mhz_per_v ripple_mhz_per_v ripple_vtune0_mhz_per_v
.endc

.end
