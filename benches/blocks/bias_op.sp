Bias operating point
.include $ROOT/cells/bias.spice
.include $ROOT/cells/cmamp.spice

* supply and bias
Vsupply vdd 0 {vdd}
Xbias vcm vcas vbp vdd 0 bias

* filter driver with its gate at vcm
Vdrain drain 0 0.7
XD drain vcm 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* node 1's common-mode stage, self-biased through its pseudo-resistor
* It has a supply of its own, so that idd_ua stays the bias block's and Vstage reads the stage.
Vstage vstage 0 {vdd}
Xamp m q vcas vbp vstage 0 cmamp fingers=10

.control
op

* reference branch
let vcm_v = v(vcm)
let vdd_v = v(vdd)
let m1_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let m1_gm_us = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m2_ua = @m.xbias.xm2.msky130_fd_pr__nfet_01v8[id] * 1e6
let r_kohm = v(xbias.src) / m2_ua * 1e3
let m1_gm_r = m1_gm_us * r_kohm * 1e-3
echo "reference branch"
print vdd_v vcm_v m1_ua m1_gm_us m2_ua r_kohm m1_gm_r

* replica, start-up leg and supply
let replica_ua = @m.xbias.xm6.msky130_fd_pr__nfet_01v8[id] * 1e6
let startup_na = (abs(@m.xbias.xm7.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xm9.msky130_fd_pr__nfet_01v8[id])) * 1e9
let inject_na = abs(@m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]) * 1e9
let idd_ua = -i(vsupply) * 1e6
echo "replica, start-up leg and supply"
print replica_ua startup_na inject_na idd_ua

* driver at vcm, drain at 0.7 V
let driver_ua = @m.xd.msky130_fd_pr__nfet_01v8[id] * 1e6
let driver_gm_us = @m.xd.msky130_fd_pr__nfet_01v8[gm] * 1e6
let driver_gm_r = driver_gm_us * r_kohm * 1e-3
echo "filter driver"
print driver_ua driver_gm_us driver_gm_r

* headroom of the mirror and the core
let m2_vds = v(xbias.pgate) - v(xbias.src)
let m4_vsd = v(vdd) - v(xbias.ref)
let m5_vsd = v(vdd) - v(vcm)
let m5_vdsat = abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2_vdsat = @m.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom"
print m2_vds m2_vdsat m4_vsd m5_vsd m5_vdsat v(xbias.kick)

* stage reference, cascode gate and load bias
let s1_ua = @m.xbias.xs1.msky130_fd_pr__nfet_01v8[id] * 1e6
let s1_vgs = v(xbias.vbn)
let rs_kohm = s1_vgs / s1_ua * 1e3
let vcas_v = v(vcas)
let vbp_v = v(vbp)
let vbp_vsg = v(vdd) - v(vbp)
let s1_vds = v(xbias.s1)
let s1_vdsat = @m.xbias.xs1.msky130_fd_pr__nfet_01v8[vdsat]
let stage_kick_v = v(xbias.skick)
echo "stage reference"
print s1_ua s1_vgs rs_kohm vcas_v vbp_v vbp_vsg s1_vds s1_vdsat stage_kick_v

* one stage at ten fingers of the reference
let stage_ua = -i(vstage) * 1e6
let stage_finger_ratio = stage_ua / (10 * s1_ua)
let stage_q_v = v(q)
let stage_m_v = v(m)
let stage_gm_us = @m.xamp.xinn.msky130_fd_pr__nfet_01v8[gm] * 1e6
echo "common-mode stage"
print stage_ua stage_finger_ratio stage_q_v stage_m_v stage_gm_us
.endc
.end
