* noise bench: differential output noise, 1 kHz to 100 MHz

.include $ROOT/benches/filter.inc
Vdd vdd 0 {vdd}
Vsp a vcm dc 0 ac 0.5
Vsn b vcm dc 0 ac 0.5 180

.include $ROOT/benches/trim.inc

.control
* integrate over the band, flicker included; the integrated plot is the current one after the run
noise v(outp, outn) Vsp dec 20 1k 100meg
let out_uvrms = onoise_total * 1e6
print out_uvrms
.endc
.end
