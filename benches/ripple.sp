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

* the buffer's and loop's mirror gates on the bias lines
cnb nb 0 0.5p
cnc nc 0 0.5p

* references behind their source impedance
vtune vtune_s 0 {tune}
rtune vtune_s vtune 100

* a pll's second-order loop filter on VTUNE, linked in for its own ac run
* the charge pump is open at 25 mhz, so its dc level comes through 10 meg
vpump pump_s 0 {tune}
rpump pump_s filter 10meg
cfilter2 filter 0 100p
rfilter1 filter filter1 5k
cfilter1 filter1 0 1n
rfilter filter vtune 1e12
vbvar vbvar_s 0 0.25
rbvar vbvar_s vbvar 100
vbsw vbsw_s 0 0.9
rbsw vbsw_s vbsw 100
iref 0 iref 50u
rref iref 0 1meg

* codes and enable behind 100 ohm
.include benches/codes.sp
ven en_s 0 {vdd}
ren en_s en 100

* tank imbalance for the tuning runs, as in the rig
iseed tn tp pulse(0 {seed * 1.257p / 90p} 0 10p 10p 80p 1 1)

.save v(vdd) v(tp) v(tn) v(xcore.well)
+ v(xcore.gatelp) v(xcore.gateln) v(xcore.gatemp) v(xcore.gatemn) v(xcore.gateup) v(xcore.gateun)

.control
* share at 0.6 V: the worst gate against its well, with 100 ohm, 1 mohm and the loop filter on VTUNE
* VTUNE carries no dc current, so one tank serves both ends with rtune changed between the ac runs
ac lin 1 25e6 25e6
set first = $curplot
alter rtune = 1m
ac lin 1 25e6 25e6
set second = $curplot
alter rtune = 1e12
alter rfilter = 1m
ac lin 1 25e6 25e6
set third = $curplot
alter rfilter = 1e12
alter rtune = 100
let ratio = 0
let ratio0 = 0
let ratiof = 0
foreach gate gatelp gateln gatemp gatemn gateup gateun
  let part = mag({$first}.v(xcore.$gate) - {$first}.v(xcore.well)) / mag({$first}.v(vdd))
  let part0 = mag({$second}.v(xcore.$gate) - {$second}.v(xcore.well)) / mag({$second}.v(vdd))
  let partf = mag({$third}.v(xcore.$gate) - {$third}.v(xcore.well)) / mag({$third}.v(vdd))
  echo share $gate $&part $&part0 $&partf
  let ratio = ratio + (part - ratio) * (part gt ratio)
  let ratio0 = ratio0 + (part0 - ratio0) * (part0 gt ratio0)
  let ratiof = ratiof + (partf - ratiof) * (partf gt ratiof)
end
set ratio = $&ratio
set ratio0 = $&ratio0
set ratiof = $&ratiof

* tuning slope of this tank from 0.55 to 0.65 V, 100 ohm source
* 20 cycles from 9 ns end by 13.9 ns at 4.27 GHz, the slowest crossing
alterparam tune = 0.55
reset
tran 2p 14.5n 0 4p
meas tran lowstart when v(tp)=v(tn) rise=1 td=9n
meas tran lowstop when v(tp)=v(tn) rise=21 td=9n
let flow = 20 / (lowstop - lowstart)
set flow = $&flow
alterparam tune = 0.65
reset
tran 2p 14.5n 0 4p
meas tran highstart when v(tp)=v(tn) rise=1 td=9n
meas tran highstop when v(tp)=v(tn) rise=21 td=9n
let fhigh = 20 / (highstop - highstart)
let kvco_mhz_per_v = ($flow - fhigh) / 0.1 / 1e6
let ripple_ratio = $ratio
let ripple_ratio_vtune0 = $ratio0
let ripple_ratio_filter = $ratiof
let ripple_mhz_per_v = ripple_ratio * kvco_mhz_per_v
let ripple_vtune0_mhz_per_v = ripple_ratio_vtune0 * kvco_mhz_per_v
let ripple_filter_mhz_per_v = ripple_ratio_filter * kvco_mhz_per_v
print ripple_ratio ripple_ratio_vtune0 ripple_ratio_filter kvco_mhz_per_v ripple_mhz_per_v ripple_vtune0_mhz_per_v ripple_filter_mhz_per_v
.endc

.end
