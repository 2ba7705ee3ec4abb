* One trim code per ngspice run: the ac analysis of the code that the parameter code sets, from
* the operating point of that code alone, for comparison with the ac bench's search

.include $ROOT/benches/filter.inc
Vdd vdd 0 {vdd}
Vsp a vcm dc {cm_offset} ac 0.5
Vsn b vcm dc {cm_offset} ac 0.5 180

.control
ac dec 100 100k 1g
let h = v(outp) - v(outn)
wrdata ac_code.dat h
.endc
.end
