vco4488 common-mode loop, loop gain broken at LOBIAS at both ends of its range
.include cells/vco_tail.sp
.include cells/vco_buffer.sp
.include cells/vco_cmloop.sp
.include benches/mixer_quad.sp

* supplies and references
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vbbuf vbbuf_s 0 0.8
rbbuf vbbuf_s vbbuf 100
iref 0 iref 50u
rref iref 0 1meg

* tail for nb and nc, enable low, code 8
ven en 0 0
vhi hi_s 0 {vdd}
rt3 hi_s tail3 100
rt2 tail2 0 100
rt1 tail1 0 100
rt0 tail0 0 100
xtail tailout en tail3 tail2 tail1 tail0 iref nb nc vdd 0 vco_tail
rtailout vdd tailout 1k

* tank nodes held at the supply
rtp vdd tp 100
rtn vdd tn 100

* loop from lobias_buf through the buffer's bias resistors, the quad and the replica to lobias_loop
xbuf tp tn lop lon lobias_buf vbbuf nb vdd 0 vco_buffer
xcm lop lon lobias_loop nb nc vdd 0 vco_cmloop
xload lop lon vddq 0 mixer_quad
xwlop lop 0 cparasitic c=10f
xwlon lon 0 cparasitic c=10f

* a second buffer and quad load lobias_loop as the real ones load LOBIAS
* 11 fF on each of their lo nodes stands for the replica gates
xbufcopy tp tn lopcopy loncopy lobias_loop vbbuf nb vdd 0 vco_buffer
xloadcopy lopcopy loncopy vddq 0 mixer_quad
xwlopcopy lopcopy 0 cparasitic c=21f
xwloncopy loncopy 0 cparasitic c=21f
xwlob lobias_loop 0 cparasitic c=10f

* the inductor closes the loop for the operating point and opens it for ac
lbreak lobias_loop lobias_buf 1e9
cinject lobias_buf inject 1
vinject inject 0 dc 0 ac 1

* low end of the range
* a large lo makes the replica pair follow the higher gate, so the loop pulls LOBIAS down.
* A dc current from LON to LOP through the buffer's bias resistors holds the gates apart
* in the same way without the lo. 107 uA puts LOBIAS at 1.04 V at ff_cold, where the whole
* circuit settles at tail code 15 (1.06 Vppd of lo), and every other corner gets the same split.
ilow lon lop dc 0
rlowp lop 0 1g
rlown lon 0 1g

.control
let ends = vector(2)
let gains = vector(2)
let margins = vector(2)
let unities = vector(2)
let splits = vector(2)

* high end first, enable low with no lo, then the low end
foreach end 0 1
  if $end = 1
    alter ilow = 107u
  end
  op
  let ends[$end] = v(lobias_buf)
  let splits[$end] = v(lop) - v(lon)
  ac dec 20 1 10g
  let loop = -v(lobias_loop) / v(lobias_buf)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac gain_end find loop_db at=10
  meas ac unity_end when loop_db=0 fall=1
  meas ac phase_end find loop_deg when loop_db=0 fall=1
  let gains[$end] = gain_end
  let unities[$end] = unity_end / 1e6
  let margins[$end] = 180 + phase_end
end

let high_v = ends[0]
let high_gain_db = gains[0]
let high_margin_deg = margins[0]
let high_unity_mhz = unities[0]
let low_v = ends[1]
let low_split_v = splits[1]
let low_gain_db = gains[1]
let low_margin_deg = margins[1]
let low_unity_mhz = unities[1]
print high_v high_gain_db high_margin_deg high_unity_mhz
print low_v low_split_v low_gain_db low_margin_deg low_unity_mhz

* worst of both ends, the higher crossover being the nearer to the next poles
let loop_gain_db = vecmin(gains)
let phase_margin_deg = vecmin(margins)
let unity_gain_mhz = vecmax(unities)
print loop_gain_db phase_margin_deg unity_gain_mhz
.endc

.end
