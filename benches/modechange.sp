* modechange bench: output common mode after the mode pin changes with a tone running

.include $ROOT/cells/ota_node.spice
.include $ROOT/cells/bessel_lpf.spice
Vdd vdd 0 {vdd}

* code 7, where every unit changes over with the mode
Et0 t0 0 vdd 0 1
Et1 t1 0 vdd 0 1
Et2 t2 0 vdd 0 1

* mode up at 0.5 us and down at 1.7 us, with 1 ns edges: each edge has 1.2 us, more than the
* 1 us that the row allows, to settle in
Vstep step 0 pwl(0 0 0.5u 0 0.501u 1 1.7u 1 1.701u 0)
Bmode mode 0 v = v(vdd) * v(step)

* 10 MHz tone from the 100 ohm source, 300 mVpp differential
Vsp a vcm dc 0 sin(0 0.075 10meg)
Vsn b vcm dc 0 sin(0 0.075 10meg 0 0 180)
Rsp a inp 50
Rsn b inn 50
Xdut inp inn outp outn t0 t1 t2 mode vcm vdd 0 bessel_lpf
Cloadp outp 0 300f
Cloadn outn 0 300f

* KLU solves the same equations as the default solver, faster on the extracted cells; it
* breaks .noise, so the noise bench keeps the default
.options klu

.control
tran 0.5n 2.9u 0 0.5n
let output = (v(outp) + v(outn)) / 2
let inner1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let inner2 = (v(xdut.x2p) + v(xdut.x2n)) / 2
let inner3 = (v(xdut.x3p) + v(xdut.x3n)) / 2
let reference = v(vcm)
set wr_singlescale
wrdata modechange.dat output inner1 inner2 inner3 reference v(step)
.endc
.end
