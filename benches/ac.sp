* ac bench: trim search, -3 dB frequency and group delay

.include $ROOT/benches/filter.inc
Vdd vdd 0 {vdd}
Vsp a vcm dc {cm_offset} ac 0.5
Vsn b vcm dc {cm_offset} ac 0.5 180

.control
* write the response of every code for the post script
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  ac dec 100 100k 1g
  let h = v(outp) - v(outn)
  set file = "ac_code{$c}.dat"
  wrdata $file h
end
.endc
.end
