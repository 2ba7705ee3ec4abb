* Node capacitance of the ladder at code 3, in the mode that the parameter sets

.include $ROOT/cells/ota_full.spice
.include $ROOT/cells/ota_cmff.spice
.include $ROOT/cells/capbank.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/cmamp.spice
.include $ROOT/cells/ota_node.spice
.include $ROOT/cells/bessel_lpf.spice

Vdd vdd 0 {vdd}
Et0 t0 0 vdd 0 1
Et1 t1 0 vdd 0 1
Et2 t2 0 vdd 0 0
* mode from the parameter mode, 0 unless the run sets it
.param mode=0
Emode mode 0 vdd 0 {mode}
Rsp vcm inp 50
Rsn vcm inn 50

* every node held at vcm, its feedback outputs closed on it
Xdut inp inn x1p x1n x1p x1n x2p x2n x2p x2n x3p x3n x3p x3n x4p x4n x4p x4n
+ q1 q1 q2 q2 q3 q3 q4 q4 t0 t1 t2 mode vcm vdd 0 bessel_ladder
Cloadp x4p 0 300f
Cloadn x4n 0 300f
Vh1p x1p vcm 0
Vh1n x1n vcm 0
Vh2p x2p vcm 0
Vh2n x2n vcm 0
Vh3p x3p vcm 0
Vh3n x3n vcm 0
Vh4p x4p vcm 0
Vh4n x4n vcm 0

.control
* drive one node differentially at a time, the others held
foreach node 1 2 3 4
  alter vh{$node}p acmag = 0.5
  alter vh{$node}n acmag = 0.5
  alter vh{$node}n acphase = 180
  ac lin 1 10meg 10meg
  let side = -imag(i(vh{$node}p)) / (2 * pi * 10e6 * 0.5)
  let node{$node}_ff = side * 1e15
  print node{$node}_ff
  alter vh{$node}p acmag = 0
  alter vh{$node}n acmag = 0
end
.endc
.end
