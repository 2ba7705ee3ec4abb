* OTA output balance at DC: the change of each output current between a positive and a negative
* input step, so that the common-mode offset current at vcm cancels

.include $ROOT/cells/bias.spice
.include $ROOT/cells/ota_full.spice
.include $ROOT/cells/ota_cmff.spice

Vdd vdd 0 {vdd}
Xbias vcm vcas vbp vdd 0 bias

* inputs split about vcm, outputs held at vcm
Vip inp vcm 0.005
Vin inn vcm -0.005
Vfop fop vcm 0
Vfon fon vcm 0
Vcop cop vcm 0
Vcon con vcm 0
Xfull inp inn vcm vcm cmc fop fon vcm vdd 0 ota_full
Xcmff inp inn cop con vdd 0 ota_cmff size=1

.control
* made before the first analysis, so that they live in the constant plot and outlast the first
* operating point's plot
let fp1 = 0
let fn1 = 0
let cp1 = 0
let cn1 = 0
* i() is the current that the OTA pushes into the held node (see ota_sign.sp)
op
let fp1 = i(vfop)
let fn1 = i(vfon)
let cp1 = i(vcop)
let cn1 = i(vcon)
alter vip dc = -0.005
alter vin dc = 0.005
op
let full_p = fp1 - i(vfop)
let full_n = fn1 - i(vfon)
let cmff_p = cp1 - i(vcop)
let cmff_n = cn1 - i(vcon)
print full_p
print full_n
print cmff_p
print cmff_n
.endc
.end
