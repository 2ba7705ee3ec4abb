* hd bench: a tone at a quarter of the mode's cutoff (10 MHz in mode 0) at 300 mVpp differential output

.include $ROOT/benches/filter.inc
.param amplitude=0.075
.param tone={target/4}
.csparam source_offset={cm_offset}
Vdd vdd 0 {vdd}
Vsp a vcm dc {cm_offset} ac 0.5 sin({cm_offset} {amplitude} {tone})
Vsn b vcm dc {cm_offset} ac 0.5 180 sin({cm_offset} {amplitude} {tone} 0 0 180)

.include $ROOT/benches/trim.inc

* KLU solves the same equations as the default solver, faster on the extracted cells; it
* breaks .noise, so the noise bench keeps the default
.options klu

.control
* start from the level that the small-signal gain at the tone predicts; alter sets both sources'
* sine (offset, amplitude, frequency, delay, damping, phase) without a reset, which would parse
* the whole netlist again
let sine = vector(6)
let sine[0] = source_offset
let sine[1] = 0.075 / bestgain
let sine[2] = tone
let sine[3] = 0
let sine[4] = 0
let sine[5] = 0
alter @vsp[sin] = sine
let sine[5] = 180
alter @vsn[sin] = sine

* rescale the tone to 150 mV peak differential at the output from the fundamental of a short run,
* since a filter that has lost gain compresses and lands up to 8% short of the small-signal figure
tran 0.6n 0.4u 0.2u 0.6n
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
let last = length(time) - 1
let first = last - floor(2 / tone / (time[1] - time[0]) + 0.5) + 1
let phase = 2 * pi * tone * time
let in_phase = mean(out[$&first,$&last] * cos(phase[$&first,$&last]))
let quadrature = mean(out[$&first,$&last] * sin(phase[$&first,$&last]))
let level = 2 * sqrt(in_phase^2 + quadrature^2)
set level = "$&level"
setplot const
destroy all
let sine[1] = sine[1] * 0.15 / $level
let sine[5] = 0
alter @vsp[sin] = sine
let sine[5] = 180
alter @vsn[sin] = sine

* settle for 0.8 us, then keep eight periods; a 0.6 ns step reads HD2 within 0.01 dB and HD3
* within 0.03 dB of a 0.4 ns step in both modes, and 0.4 ns within 0.01 dB of 0.2 ns in mode 0
let tstop = 0.8e-6 + 8 / tone
tran 0.6n $&tstop 0.79u 0.6n

* run again, twice at most, where the filter's compression left the level over 0.5% off
repeat 2
  set run = $curplot
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  let last = length(time) - 1
  let first = last - floor(8 / tone / (time[1] - time[0]) + 0.5) + 1
  let phase = 2 * pi * tone * time
  let in_phase = mean(out[$&first,$&last] * cos(phase[$&first,$&last]))
  let quadrature = mean(out[$&first,$&last] * sin(phase[$&first,$&last]))
  let level = 2 * sqrt(in_phase^2 + quadrature^2)
  set level = "$&level"
  setplot $run
  if abs($level / 0.15 - 1) > 0.005
    setplot const
    destroy all
    let sine[1] = sine[1] * 0.15 / $level
    let sine[5] = 0
    alter @vsp[sin] = sine
    let sine[5] = 180
    alter @vsn[sin] = sine
    tran 0.6n $&tstop 0.79u 0.6n
  end
end

* the input that the level took, differential
let in_mvpp = 4e3 * sine[1]
echo "in_mvpp = $&in_mvpp"

let out = v(outp) - v(outn)
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2
let cm3 = (v(xdut.x3p) + v(xdut.x3n)) / 2
let cm4 = (v(outp) + v(outn)) / 2
let reference = v(vcm)
set wr_singlescale
wrdata hd.dat out cm1 cm2 cm3 cm4 reference
.endc
.end
