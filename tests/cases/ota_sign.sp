* OTA sign at DC

.include $ROOT/cells/bias.spice
.include $ROOT/cells/ota_full.spice
.include $ROOT/cells/ota_cmff.spice

.param step=0.01
Vdd vdd 0 {vdd}
Xbias vcm vcas vbp vdd 0 bias

* inputs split about vcm, outputs held at vcm
Vip inp vcm {step/2}
Vin inn vcm {-step/2}
Vfop fop vcm 0
Vfon fon vcm 0
Vcop cop vcm 0
Vcon con vcm 0
Xfull inp inn vcm vcm cmc fop fon vcm vdd 0 ota_full
Xcmff inp inn cop con vdd 0 ota_cmff size=1

.control
* current that each OTA pushes into its output nodes, for a positive input step: a held node
* passes what it receives on through its source, from the + node to the - node, which is the
* direction in which ngspice counts i()
op
let full_p = i(vfop)
let full_n = i(vfon)
let cmff_p = i(vcop)
let cmff_n = i(vcon)
print full_p full_n cmff_p cmff_n
.endc
.end
