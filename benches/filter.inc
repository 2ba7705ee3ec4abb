* Filter under test with its trim inputs, source resistance and loads

.include $ROOT/cells/ota_node.spice
.include $ROOT/cells/bessel_lpf.spice

* trim code on the rails
.include $ROOT/benches/code.inc

* 100 ohm differential source, fed from a and b, common mode on vcm
* The benches that use cm_offset set it as the DC level of both source halves, so the default
* of 0 leaves their circuit unchanged.
.param cm_offset=0
Rsp a inp 50
Rsn b inn 50

Xdut inp inn outp outn t0 t1 t2 mode vcm vdd 0 bessel_lpf

* ADC input
Cloadp outp 0 300f
Cloadn outn 0 300f
