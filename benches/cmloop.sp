* cmloop bench: common-mode loop gain of each node by double injection

.include $ROOT/cells/ota_node.spice
.include $ROOT/cells/bessel_lpf.spice
Vdd vdd 0 {vdd}

* trim code on the rails
.include $ROOT/benches/code.inc

* 100 ohm differential source with its common mode on vcm, for the trim search only
Vsp a vcm dc 0 ac 0.5
Vsn b vcm dc 0 ac 0.5 180
Rsp a inp 50
Rsn b inn 50

Xdut inp inn x1p x1n c1p c1n x2p x2n c2p c2n x3p x3n c3p c3n outp outn c4p c4n
+ d1 q1 d2 q2 d3 q3 d4 q4 t0 t1 t2 mode vcm vdd 0 bessel_ladder
Cloadp outp 0 300f
Cloadn outn 0 300f

* loop breaks: a series source from each feedback output to its node, and a current source
* into the feedback output
Vb1p x1p c1p 0
Vb1n x1n c1n 0
Vb2p x2p c2p 0
Vb2n x2n c2n 0
Vb3p x3p c3p 0
Vb3n x3n c3n 0
Vb4p outp c4p 0
Vb4n outn c4n 0
Ib1p 0 c1p 0
Ib1n 0 c1n 0
Ib2p 0 c2p 0
Ib2n 0 c2n 0
Ib3p 0 c3p 0
Ib3n 0 c3n 0
Ib4p 0 c4p 0
Ib4n 0 c4n 0

* the same at each common-mode stage's output, against its bank's return
Vbq1 q1 d1 0
Vbq2 q2 d2 0
Vbq3 q3 d3 0
Vbq4 q4 d4 0
Ibq1 0 d1 0
Ibq2 0 d2 0
Ibq3 0 d3 0
Ibq4 0 d4 0

.include $ROOT/benches/trim.inc

* KLU solves the same equations as the default solver, faster on the extracted cells
.options klu

.control
* record the trimmed code for the post script
echo $&best > code.txt

* silence the differential source during the injections
alter vsp acmag = 0
alter vsn acmag = 0

set wr_singlescale
* each injection's plot is dropped once written: the extracted cells' vectors of every AC run,
* held together, took over 4 GB in one run
foreach node 1 2 3 4
  * common-mode voltage injection
  alter vb{$node}p acmag = 1
  alter vb{$node}n acmag = 1
  ac dec 40 10k 2g
  * node 4 is the output
  if $node = 4
    let vx = (v(outp) + v(outn)) / 2
  else
    let vx = (v(x{$node}p) + v(x{$node}n)) / 2
  end
  let vy = (v(c{$node}p) + v(c{$node}n)) / 2
  wrdata cm{$node}_v.dat vx vy
  destroy all
  alter vb{$node}p acmag = 0
  alter vb{$node}n acmag = 0

  * common-mode current injection
  alter ib{$node}p acmag = 1
  alter ib{$node}n acmag = 1
  ac dec 40 10k 2g
  let ix = -(i(vb{$node}p) + i(vb{$node}n)) / 2
  wrdata cm{$node}_i.dat ix
  destroy all
  alter ib{$node}p acmag = 0
  alter ib{$node}n acmag = 0

  * stage loop: voltage injection, then current injection
  alter vbq{$node} acmag = 1
  ac dec 40 10k 2g
  let vx = v(q{$node})
  let vy = v(d{$node})
  wrdata cmq{$node}_v.dat vx vy
  destroy all
  alter vbq{$node} acmag = 0
  alter ibq{$node} acmag = 1
  ac dec 40 10k 2g
  let ix = -i(vbq{$node})
  wrdata cmq{$node}_i.dat ix
  destroy all
  alter ibq{$node} acmag = 0
end
.endc
.end
