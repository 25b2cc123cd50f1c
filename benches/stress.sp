vco4488 device stress at cap 0, tail 15, both tuning ends
.param cap=0 tail=15 tune=0.2 idle=0 enable=1 seed=1m
.include benches/rig.sp
.include benches/codes.sp
* the bank and the buffer are simulated extracted, so their inner nets take the names
* that Magic gives them: unit 3 of the bank is bit 0, pair2 is xmp and pair4 is xmn
.tran 2p 30n 0 4p
.save v(xdut.tp) v(xdut.tn) v(xdut.tailn) v(xdut.xcore.gateup) v(xdut.xcore.gateun) v(xdut.xcore.gatelp) v(xdut.xcore.gateln) v(xdut.xcore.gatemp) v(xdut.xcore.gatemn) v(xdut.xcore.well)
+ v(xdut.xbank.vco4488_bank_unit_3_resp0_R2) v(xdut.xbank.vco4488_bank_unit_3_capn_C2) v(xdut.xbuf.pair2_G) v(xdut.xbuf.pair4_G) v(xdut.xbuf.xmt_D0) v(lop) v(lon)
+ v(vdd) v(xdut.xbuf.pair4_D0) v(xdut.xbuf.pair2_D0) v(xdut.lobias) v(xdut.xcm.ctl) v(xdut.xcm.rs) v(xdut.xcm.rd) v(xload.srcp) v(xload.srcn) v(xload.ifp) v(xload.ifn)

.control
let worst = 0
foreach tune 0.2 1.0
  alterparam tune = $tune
  reset
  run
  * pair: drain, gate and source with its p-well
  let d = abs(v(xdut.tp) - v(xdut.tn))
  let d = d + (abs(v(xdut.tp) - v(xdut.tailn)) - d) * (abs(v(xdut.tp) - v(xdut.tailn)) gt d)
  let d = d + (abs(v(xdut.tn) - v(xdut.tailn)) - d) * (abs(v(xdut.tn) - v(xdut.tailn)) gt d)
  let pair_v = vecmax(d)
  * varactors, gate to well
  let d = abs(v(xdut.xcore.gateup) - v(xdut.xcore.well))
  let d = d + (abs(v(xdut.xcore.gateun) - v(xdut.xcore.well)) - d) * (abs(v(xdut.xcore.gateun) - v(xdut.xcore.well)) gt d)
  let d = d + (abs(v(xdut.xcore.gatelp) - v(xdut.xcore.well)) - d) * (abs(v(xdut.xcore.gatelp) - v(xdut.xcore.well)) gt d)
  let d = d + (abs(v(xdut.xcore.gateln) - v(xdut.xcore.well)) - d) * (abs(v(xdut.xcore.gateln) - v(xdut.xcore.well)) gt d)
  let d = d + (abs(v(xdut.xcore.gatemp) - v(xdut.xcore.well)) - d) * (abs(v(xdut.xcore.gatemp) - v(xdut.xcore.well)) gt d)
  let d = d + (abs(v(xdut.xcore.gatemn) - v(xdut.xcore.well)) - d) * (abs(v(xdut.xcore.gatemn) - v(xdut.xcore.well)) gt d)
  let varactor_v = vecmax(d)
  * off bank switches, drain to gate, source and bulk at VSS
  let d = abs(v(xdut.xbank.vco4488_bank_unit_3_resp0_R2))
  let d = d + (abs(v(xdut.xbank.vco4488_bank_unit_3_capn_C2)) - d) * (abs(v(xdut.xbank.vco4488_bank_unit_3_capn_C2)) gt d)
  let bank_v = vecmax(d)
  * buffer input pair, bulk at VSS
  let d = abs(v(xdut.xbuf.pair2_G) - v(xdut.xbuf.pair2_D0))
  let d = d + (abs(v(xdut.xbuf.pair4_G) - v(xdut.xbuf.pair4_D0)) - d) * (abs(v(xdut.xbuf.pair4_G) - v(xdut.xbuf.pair4_D0)) gt d)
  let d = d + (abs(v(xdut.xbuf.pair4_D0) - v(xdut.xbuf.xmt_D0)) - d) * (abs(v(xdut.xbuf.pair4_D0) - v(xdut.xbuf.xmt_D0)) gt d)
  let d = d + (abs(v(xdut.xbuf.pair2_D0) - v(xdut.xbuf.xmt_D0)) - d) * (abs(v(xdut.xbuf.pair2_D0) - v(xdut.xbuf.xmt_D0)) gt d)
  let d = d + (abs(v(xdut.xbuf.pair4_D0)) - d) * (abs(v(xdut.xbuf.pair4_D0)) gt d)
  let d = d + (abs(v(xdut.xbuf.pair2_D0)) - d) * (abs(v(xdut.xbuf.pair2_D0)) gt d)
  let buffer_v = vecmax(d)
  * lo path: replica and quad switches with their wells on the sources, and the bias pmos
  let d = abs(v(lop) - v(xdut.xcm.rs))
  let d = d + (abs(v(lon) - v(xdut.xcm.rs)) - d) * (abs(v(lon) - v(xdut.xcm.rs)) gt d)
  let d = d + (abs(v(lop) - v(xdut.xcm.rd)) - d) * (abs(v(lop) - v(xdut.xcm.rd)) gt d)
  let d = d + (abs(v(lon) - v(xdut.xcm.rd)) - d) * (abs(v(lon) - v(xdut.xcm.rd)) gt d)
  let d = d + (abs(v(lop) - v(xload.srcp)) - d) * (abs(v(lop) - v(xload.srcp)) gt d)
  let d = d + (abs(v(lon) - v(xload.srcp)) - d) * (abs(v(lon) - v(xload.srcp)) gt d)
  let d = d + (abs(v(lop) - v(xload.srcn)) - d) * (abs(v(lop) - v(xload.srcn)) gt d)
  let d = d + (abs(v(lon) - v(xload.srcn)) - d) * (abs(v(lon) - v(xload.srcn)) gt d)
  let d = d + (abs(v(lop) - v(xload.ifp)) - d) * (abs(v(lop) - v(xload.ifp)) gt d)
  let d = d + (abs(v(lop) - v(xload.ifn)) - d) * (abs(v(lop) - v(xload.ifn)) gt d)
  let d = d + (abs(v(lon) - v(xload.ifp)) - d) * (abs(v(lon) - v(xload.ifp)) gt d)
  let d = d + (abs(v(lon) - v(xload.ifn)) - d) * (abs(v(lon) - v(xload.ifn)) gt d)
  let d = d + (abs(v(vdd) - v(xdut.lobias)) - d) * (abs(v(vdd) - v(xdut.lobias)) gt d)
  let d = d + (abs(v(vdd) - v(xdut.xcm.ctl)) - d) * (abs(v(vdd) - v(xdut.xcm.ctl)) gt d)
  let d = d + (abs(v(xdut.lobias) - v(xdut.xcm.ctl)) - d) * (abs(v(xdut.lobias) - v(xdut.xcm.ctl)) gt d)
  let lo_v = vecmax(d)
  echo tune $tune: pair $&pair_v varactor $&varactor_v bank $&bank_v buffer $&buffer_v lo $&lo_v
  let worst = worst + (pair_v - worst) * (pair_v gt worst)
  let worst = worst + (varactor_v - worst) * (varactor_v gt worst)
  let worst = worst + (bank_v - worst) * (bank_v gt worst)
  let worst = worst + (buffer_v - worst) * (buffer_v gt worst)
  let worst = worst + (lo_v - worst) * (lo_v gt worst)
end
let max_terminal_v = worst
print max_terminal_v
.endc
.end
