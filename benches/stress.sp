vco4488 device stress at cap 0, tail 15, both tuning ends
.param cap=0 tail=15 tune=0.2 idle=0 enable=1 seed=1m
.include benches/rig.sp
.include benches/codes.sp
.tran 2p 30n 0 4p
.save v(xdut.tp) v(xdut.tn) v(xdut.tailn) v(xdut.xcore.gatep) v(xdut.xcore.gaten) v(xdut.xcore.well)
+ v(xdut.xbank.xbit0.drainp) v(xdut.xbank.xbit0.drainn) v(xdut.xbuf.gp) v(xdut.xbuf.gn) v(xdut.xbuf.cs) v(lop) v(lon)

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
  let d = abs(v(xdut.xcore.gatep) - v(xdut.xcore.well))
  let d = d + (abs(v(xdut.xcore.gaten) - v(xdut.xcore.well)) - d) * (abs(v(xdut.xcore.gaten) - v(xdut.xcore.well)) gt d)
  let varactor_v = vecmax(d)
  * off bank switches, drain to gate, source and bulk at VSS
  let d = abs(v(xdut.xbank.xbit0.drainp))
  let d = d + (abs(v(xdut.xbank.xbit0.drainn)) - d) * (abs(v(xdut.xbank.xbit0.drainn)) gt d)
  let bank_v = vecmax(d)
  * buffer input pair, bulk at VSS
  let d = abs(v(xdut.xbuf.gp) - v(lon))
  let d = d + (abs(v(xdut.xbuf.gn) - v(lop)) - d) * (abs(v(xdut.xbuf.gn) - v(lop)) gt d)
  let d = d + (abs(v(lop) - v(xdut.xbuf.cs)) - d) * (abs(v(lop) - v(xdut.xbuf.cs)) gt d)
  let d = d + (abs(v(lon) - v(xdut.xbuf.cs)) - d) * (abs(v(lon) - v(xdut.xbuf.cs)) gt d)
  let d = d + (abs(v(lop)) - d) * (abs(v(lop)) gt d)
  let d = d + (abs(v(lon)) - d) * (abs(v(lon)) gt d)
  let buffer_v = vecmax(d)
  echo tune $tune: pair $&pair_v varactor $&varactor_v bank $&bank_v buffer $&buffer_v
  let worst = worst + (pair_v - worst) * (pair_v gt worst)
  let worst = worst + (varactor_v - worst) * (varactor_v gt worst)
  let worst = worst + (bank_v - worst) * (bank_v gt worst)
  let worst = worst + (buffer_v - worst) * (buffer_v gt worst)
end
let max_terminal_v = worst
print max_terminal_v
.endc
.end
