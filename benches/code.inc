* Trim code and mode on the rails, from the parameters code and mode

.param code=3
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
Et0 t0 0 vdd 0 {bit0}
Et1 t1 0 vdd 0 {bit1}
Et2 t2 0 vdd 0 {bit2}

* mode 0 gives the 40 MHz cutoff, mode 1 the second cutoff f2. The benches aim at target: the
* trim search, the group delay band, the hd tone at target / 4 and the noise band to 2.5 target.
* trim_target carries it into the control blocks.
.param mode=0
.param f2=70e6
.param target={40e6 + mode*(f2 - 40e6)}
.csparam trim_target={target}
Emode mode 0 vdd 0 {mode}
