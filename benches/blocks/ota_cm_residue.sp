* Common-mode residue of the CMFF OTA against its transconductance
.include $ROOT/cells/ota_cmff.spice

vdd vdd 0 {vdd}
vcm vcm 0 dc 0.96

* differential drive, outputs held at vcm
vdfp dfp vcm dc 0 ac 0.5
vdfn dfn vcm dc 0 ac -0.5
xd dfp dfn dop don vdd 0 ota_cmff size=1
vdp dop vcm dc 0
vdn don vcm dc 0

* common-mode drive, outputs held at vcm
vcmin cmi vcm dc 0 ac 1
xc cmi cmi cop con vdd 0 ota_cmff size=1
vcp cop vcm dc 0
vcn con vcm dc 0

.control
op
* current that the OTA pushes into each held output at vcm, in uA
let offset_ua = i(vcp) * 1e6
print offset_ua
ac dec 10 1e6 2e9
* transconductance, and the common-mode current of one side per volt of input common mode
let gm = (i(vdp) - i(vdn))
let gcm = (i(vcp) + i(vcn)) / 2
let residue = gcm / gm
meas ac residue_1mhz find vr(residue) at=1e6
meas ac residue_10mhz find vm(residue) at=10e6
meas ac residue_40mhz find vm(residue) at=40e6
meas ac residue_80mhz find vm(residue) at=80e6
meas ac phase_80mhz find vp(residue) at=80e6
let phase_80mhz_deg = phase_80mhz * 180 / pi
print phase_80mhz_deg
meas ac gm find vm(gm) at=1e6
let gm_us = gm * 1e6
print gm_us
.endc
.end
