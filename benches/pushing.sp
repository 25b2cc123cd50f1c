vco4488 pushing at the trimmed codes, 0.6 V tuning, 1.08 to 1.32 V
* trim_cap and trim_tail are the codes that the trim bench chose at the corner
.param trim_cap=4 trim_tail=8
.param cap={trim_cap} tail={trim_tail} tune=0.6 idle=0 enable=1 seed=1m
.include benches/rig.sp
.include benches/codes.sp

.tran 2p 30.5n 0 4p
.save v(lop) v(lon)

.control
* each supply from its own operating point, with the same window and step
* 40 cycles from 20 ns end by 29.6 ns at 4.27 GHz, the slowest crossing
let freqs = vector(3)
let index = 0
foreach supply 1.08 1.2 1.32
  alterparam vdd = $supply
  reset
  run
  let lo = v(lop) - v(lon)
  meas tran tcycles trig lo val=0 td=20n rise=1 targ lo val=0 td=20n rise=41
  let freq = 40 / tcycles / 1e6
  echo supply $supply: freq_mhz $&freq
  let freqs[index] = freq
  let index = index + 1
end

* larger of the two secant slopes
let freq_low = freqs[0]
let freq_mid = freqs[1]
let freq_high = freqs[2]
let slope_low = abs(freq_mid - freq_low) / 0.12
let slope_high = abs(freq_high - freq_mid) / 0.12
let pushing_mhz_per_v = slope_low
if slope_high > slope_low
  let pushing_mhz_per_v = slope_high
end
let freq_108_mhz = freq_low
let freq_120_mhz = freq_mid
let freq_132_mhz = freq_high
print freq_108_mhz freq_120_mhz freq_132_mhz pushing_mhz_per_v
.endc
.end
