* lowpass bench: 10 MHz and 160 MHz tones from power-up

.include $ROOT/benches/filter.inc
Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})

* equal tones of 75 mV peak differential, from 0.2 us
Vsp a ap dc 0 ac 0.5 sin(0 0.0375 10meg 0.2u)
Vhp ap vcm sin(0 0.0375 160meg 0.2u)
Vsn b bn dc 0 ac 0.5 180 sin(0 0.0375 10meg 0.2u 0 180)
Vhn bn vcm sin(0 0.0375 160meg 0.2u 0 180)

.include $ROOT/benches/trim.inc

* KLU solves the same equations as the default solver, faster on the extracted cells; it
* breaks .noise, so the noise bench keeps the default
.options klu

.control
* power up with both tones, then keep five periods of the low one
tran 0.1n 1.5u 0.99u 0.1n uic
let out = v(outp) - v(outn)
set wr_singlescale
wrdata lowpass.dat out
.endc
.end
