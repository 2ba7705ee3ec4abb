* ac bench: trim search, -3 dB frequency and group delay, in the mode that the parameter sets

.include $ROOT/benches/filter.inc
Vdd vdd 0 {vdd}
Vsp a vcm dc {cm_offset} ac 0.5
Vsn b vcm dc {cm_offset} ac 0.5 180

.control
* the mode's target for the post script
echo $&trim_target > target.txt

* write the response of every code for the post script; alter sets the trim pins without the
* reset that would parse the whole netlist again
let bit0 = 0
let bit1 = 0
let bit2 = 0
foreach c 0 1 2 3 4 5 6 7
  let bit0 = $c - 2 * floor($c / 2)
  let bit1 = floor($c / 2) - 2 * floor($c / 4)
  let bit2 = floor($c / 4)
  alter @et0[gain] = bit0
  alter @et1[gain] = bit1
  alter @et2[gain] = bit2
  ac dec 100 100k 1g
  let h = v(outp) - v(outn)
  set file = "ac_code{$c}.dat"
  wrdata $file h
end
.endc
.end
