* noise bench: differential output noise, 1 kHz to 2.5 times the mode's cutoff (100 MHz in mode 0)

.include $ROOT/benches/filter.inc
Vdd vdd 0 {vdd}
Vsp a vcm dc 0 ac 0.5
Vsn b vcm dc 0 ac 0.5 180

.include $ROOT/benches/trim.inc

.control
* integrate over the band, flicker included; the integrated plot is the current one after the run
let fstop = 2.5 * trim_target
noise v(outp, outn) Vsp dec 20 1k $&fstop
let out_uvrms = onoise_total * 1e6
print out_uvrms
.endc
.end
