vco4488 pair operating point at cap 4, tail 8, vtune 0.6 V
.param cap=4 tail=8 tune=0.6 idle=1 enable=1 seed=1m
.include benches/rig.sp
.include benches/codes.sp

* differential test current for the tank's parallel resistance
iprobe xdut.tn xdut.tp dc 0 ac 1

.control
* balance point with the tail on, where start-up begins
op
let pair_id_ma = @n.xdut.xcore.xpairp.nsg13_lv_nmos[ids] * 1e3
let pair_gm_ms = @n.xdut.xcore.xpairp.nsg13_lv_nmos[gm] * 1e3
let pair_gm_id = pair_gm_ms / pair_id_ma
* per tank node in differential mode: one drain, one gate, and the two overlaps between the
* tank nodes counted twice each
let cdrain = @n.xdut.xcore.xpairp.nsg13_lv_nmos[cdd] + @n.xdut.xcore.xpairp.nsg13_lv_nmos[cdg] + @n.xdut.xcore.xpairp.nsg13_lv_nmos[cjd]
let cgate = @n.xdut.xcore.xpairp.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xpairp.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xpairp.nsg13_lv_nmos[cgsol]
let pair_cap_ff = (cdrain + cgate + 4 * @n.xdut.xcore.xpairp.nsg13_lv_nmos[cgdol]) * 1e15
let tail_node_v = v(xdut.tailn)
let gm_half = pair_gm_ms / 2e3
set gm_half = $&gm_half
print pair_id_ma pair_gm_ms pair_gm_id pair_cap_ff tail_node_v

* tank with the pair unbiased, so its own conductance is left out
alterparam idle = 0
alterparam enable = 0
reset
ac lin 401 3.5g 5.5g
let zdiff = mag(v(xdut.tp) - v(xdut.tn))
let rp_diff_ohm = vecmax(zdiff)
let startup_ratio = $gm_half * rp_diff_ohm
print rp_diff_ohm startup_ratio
.endc
.end
