* gm/Id of the matched devices at their testbench bias, typical corner, no mismatch

.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.include pair_nhv_cc.spice
.include mirror_phv.spice

vsupply vdd 0 {vdd}

* pair balanced at 1 uA a side
xpair vdd vdd gate gate tail 0 pair_nhv_cc
vgate gate 0 1.0
itail tail 0 2u

* mirror at 1 uA, output at 1.0 V
xmirror in out vdd vdd mirror_phv
iin in 0 1u
vout out 0 1.0

.control
set num_threads=1
op
let pair_gm_id = @n.xpair.xmm1.nsg13_hv_nmos[gm] / abs(@n.xpair.xmm1.nsg13_hv_nmos[ids])
let mirror_gm_id = @n.xmirror.xmm2.nsg13_hv_pmos[gm] / abs(@n.xmirror.xmm2.nsg13_hv_pmos[ids])
print pair_gm_id
print mirror_gm_id
.endc

.end
