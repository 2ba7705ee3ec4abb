* Trim code on the rails, from the parameter code

.param code=3
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
Et0 t0 0 vdd 0 {bit0}
Et1 t1 0 vdd 0 {bit1}
Et2 t2 0 vdd 0 {bit2}
