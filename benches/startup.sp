* startup bench: settle time and idle current after power-up

.include $ROOT/benches/filter.inc
.param ramp=100n
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vsp a vcm 0
Vsn b vcm 0

* KLU solves the same equations as the default solver, faster on the extracted cells; it
* breaks .noise, so the noise bench keeps the default
.options klu

.control
set wr_singlescale

* ramp in 100 ns from a discharged circuit, then 3 us
* the bias current is read as the voltage on the beta-multiplier resistor, and the common-mode
* stages' reference as the voltage on its resistor, one input finger's Vgs when it runs
tran 0.5n 3.1u 0 0.5n uic
let reference = v(vcm)
let modes1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let modes2 = (v(xdut.x2p) + v(xdut.x2n)) / 2
let modes3 = (v(xdut.x3p) + v(xdut.x3n)) / 2
let modes4 = (v(outp) + v(outn)) / 2
let bias = v(xdut.xladder.xbias.src)
let supply = v(vdd)
let stage = v(xdut.xladder.xbias.vbn)
wrdata startup_fast.dat bias reference modes1 modes2 modes3 modes4 i(vdd) supply stage
echo 100e-9 > startup_fast.ramp

* ramp in 1 ms, which injects almost no charge, then 3 us
alterparam ramp=1m
reset
tran 10n 1.003m 0 100n uic
let reference = v(vcm)
let modes1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let modes2 = (v(xdut.x2p) + v(xdut.x2n)) / 2
let modes3 = (v(xdut.x3p) + v(xdut.x3n)) / 2
let modes4 = (v(outp) + v(outn)) / 2
let bias = v(xdut.xladder.xbias.src)
let supply = v(vdd)
let stage = v(xdut.xladder.xbias.vbn)
wrdata startup_slow.dat bias reference modes1 modes2 modes3 modes4 i(vdd) supply stage
echo 1e-3 > startup_slow.ramp
.endc
.end
