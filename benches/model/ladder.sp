* Model characterisation: node admittances and common-mode impedances of the ladder

.include $ROOT/cells/ota_node.spice
.include $ROOT/cells/bessel_lpf.spice
.include $ROOT/benches/code.inc
Vdd vdd 0 {vdd}

* every node held at its ladder's vcm, feedback outputs closed on the node
Vsp hvcm hinp dc 0 ac 0
Vsn hvcm hinn dc 0 ac 0
Rsp hinp hin_p 50
Rsn hinn hin_n 50
Xheld hin_p hin_n h1p h1n h1p h1n h2p h2n h2p h2n h3p h3n h3p h3n h4p h4n h4p h4n
+ hq1 hq1 hq2 hq2 hq3 hq3 hq4 hq4 t0 t1 t2 mode hvcm vdd 0 bessel_ladder
Chlp h4p 0 300f
Chln h4n 0 300f
Vh1p h1p hvcm 0
Vh1n h1n hvcm 0
Vh2p h2p hvcm 0
Vh2n h2n hvcm 0
Vh3p h3p hvcm 0
Vh3n h3n hvcm 0
Vh4p h4p hvcm 0
Vh4n h4n hvcm 0

* the whole ladder with its loops closed, input at vcm, for common-mode injections
Rcp cvcm cin_p 50
Rcn cvcm cin_n 50
Xclosed cin_p cin_n c1p c1n c1p c1n c2p c2n c2p c2n c3p c3n c3p c3n c4p c4n c4p c4n
+ cq1 cq1 cq2 cq2 cq3 cq3 cq4 cq4 t0 t1 t2 mode cvcm vdd 0 bessel_ladder
Cclp c4p 0 300f
Ccln c4n 0 300f
I1p 0 c1p dc 0 ac 0
I1n 0 c1n dc 0 ac 0
I2p 0 c2p dc 0 ac 0
I2n 0 c2n dc 0 ac 0
I3p 0 c3p dc 0 ac 0
I3n 0 c3n dc 0 ac 0
I4p 0 c4p dc 0 ac 0
I4n 0 c4n dc 0 ac 0

* the same with each common-mode stage off its bank and the bank's return on ground, for the
* admittance that the stages add; the sensing pairs stay on the stages' inputs
Rbp bvcm bin_p 50
Rbn bvcm bin_n 50
Xbare bin_p bin_n b1p b1n b1p b1n b2p b2n b2p b2n b3p b3n b3p b3n b4p b4n b4p b4n
+ bd1 0 bd2 0 bd3 0 bd4 0 t0 t1 t2 mode bvcm vdd 0 bessel_ladder
Cblp b4p 0 300f
Cbln b4n 0 300f
Ib1p 0 b1p dc 0 ac 0
Ib1n 0 b1n dc 0 ac 0
Ib2p 0 b2p dc 0 ac 0
Ib2n 0 b2n dc 0 ac 0
Ib3p 0 b3p dc 0 ac 0
Ib3n 0 b3n dc 0 ac 0
Ib4p 0 b4p dc 0 ac 0
Ib4n 0 b4n dc 0 ac 0

.control
set wr_singlescale

* drive one held node differentially at a time: 1 V between its sides
foreach node 1 2 3 4
  alter vh{$node}p acmag = 0.5
  alter vh{$node}n acmag = 0.5
  alter vh{$node}n acphase = 180
  ac dec 20 1k 1g
  let d1 = i(vh1p) - i(vh1n)
  let d2 = i(vh2p) - i(vh2n)
  let d3 = i(vh3p) - i(vh3n)
  let d4 = i(vh4p) - i(vh4n)
  wrdata held{$node}.dat d1 d2 d3 d4
  * drop the written plot, since the two ladders' vectors of eight AC runs take gigabytes
  destroy all
  alter vh{$node}p acmag = 0
  alter vh{$node}n acmag = 0
end

* inject 1 A of common-mode current a side into one node at a time, in both closed ladders
foreach node 1 2 3 4
  alter i{$node}p acmag = 1
  alter i{$node}n acmag = 1
  alter ib{$node}p acmag = 1
  alter ib{$node}n acmag = 1
  ac dec 20 1k 1g
  let m1 = (v(c1p) + v(c1n)) / 2
  let m2 = (v(c2p) + v(c2n)) / 2
  let m3 = (v(c3p) + v(c3n)) / 2
  let m4 = (v(c4p) + v(c4n)) / 2
  wrdata cm{$node}.dat m1 m2 m3 m4
  let b1 = (v(b1p) + v(b1n)) / 2
  let b2 = (v(b2p) + v(b2n)) / 2
  let b3 = (v(b3p) + v(b3n)) / 2
  let b4 = (v(b4p) + v(b4n)) / 2
  wrdata bare{$node}.dat b1 b2 b3 b4
  destroy all
  alter i{$node}p acmag = 0
  alter i{$node}n acmag = 0
  alter ib{$node}p acmag = 0
  alter ib{$node}n acmag = 0
end
.endc
.end
