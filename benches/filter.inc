* Filter under test with its trim inputs, source resistance and loads

.include $ROOT/cells/ota_node.spice
.include $ROOT/cells/bessel_lpf.spice

* trim code on the rails
.param code=3
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
Et0 t0 0 vdd 0 {bit0}
Et1 t1 0 vdd 0 {bit1}
Et2 t2 0 vdd 0 {bit2}

* 100 ohm differential source, fed from a and b, common mode on vcm
Rsp a inp 50
Rsn b inn 50

Xdut inp inn outp outn t0 t1 t2 vcm vdd 0 bessel_lpf

* ADC input
Cloadp outp 0 300f
Cloadn outn 0 300f
