* OTA common-mode feedback currents
.include $ROOT/cells/ota_full.spice

vdd vdd 0 {vdd}
vcm vcm 0 dc 0.96
vrep rep 0 dc 0.96
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input common mode swept against vcm
vshift cmi vcm dc 0
vcmp cmp vcm dc 0
vcmn cmn vcm dc 0
voutp outp vcm dc 0
voutn outn vcm dc 0
xdut cmi cmi cmp cmn cmc outp outn vcm vdd 0 ota_full

.control
set noaskquit
save rep @m.xrep.msky130_fd_pr__nfet_01v8[gm]

* find the input common mode
dc vrep 0.7 1.3 0.0005
let gmrep = @m.xrep.msky130_fd_pr__nfet_01v8[gm]
meas dc vin_cm find v(rep) when gmrep=302e-6
set vin = $&vin_cm
alter vcm dc = $vin
alter vrep dc = $vin

* sweep the common mode
save i(vcmp) i(vcmn) i(voutp)
dc vshift -0.1 0.1 0.001
let icmp = i(vcmp)
let slope = -deriv(icmp)
meas dc zero when icmp=0
let zero_mv = zero * 1000
meas dc slope_zero find slope at=0
let slope_us = slope_zero * 1e6
meas dc icm_at_vcm find icmp at=0
let icm_at_vcm_ua = icm_at_vcm * 1e6
meas dc slope_lo find slope at=-0.05
let slope_lo_us = slope_lo * 1e6
meas dc slope_hi find slope at=0.05
let slope_hi_us = slope_hi * 1e6
print zero_mv slope_us icm_at_vcm_ua slope_lo_us slope_hi_us
.endc
.end
