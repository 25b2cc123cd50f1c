vco4488 pair operating point at cap 4, tail 8, vtune 0.6 V
.include cells/vco4488_ind.sp
.include cells/vco4488.sp
.include benches/mixer_quad.sp

.param tune=0.6
.include benches/references.sp

* codes, enabled
vhi hi_s 0 {vdd}
ren hi_s en 100
rc2 hi_s cap2 100
rt3 hi_s tail3 100
rc1 cap1 0 100
rc0 cap0 0 100
rt2 tail2 0 100
rt1 tail1 0 100
rt0 tail0 0 100

xdut vdd 0 vtune en cap2 cap1 cap0 tail3 tail2 tail1 tail0 iref vbvar vbsw vbbuf lop lon vco4488
xload lop lon vddq 0 mixer_quad

* balance point, which is where start-up begins
.control
op
let pair_id_ma = @n.xdut.xcore.xpairp.nsg13_lv_nmos[ids] * 1e3
let pair_gm_ms = @n.xdut.xcore.xpairp.nsg13_lv_nmos[gm] * 1e3
let pair_gm_id = pair_gm_ms / pair_id_ma
let cdrain = @n.xdut.xcore.xpairp.nsg13_lv_nmos[cdd] + @n.xdut.xcore.xpairp.nsg13_lv_nmos[cdg]
let cgate = @n.xdut.xcore.xpairn.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xpairn.nsg13_lv_nmos[cgd]
let pair_cap_ff = (cdrain + cgate) * 1e15
let tail_node_v = v(xdut.tailn)
print pair_id_ma pair_gm_ms pair_gm_id pair_cap_ff tail_node_v
.endc
.end
