* nodeloop bench: common-mode loop of one node cell at each node's place in the filter

* The node cells are the drawn ones. The other writers and readers of each node, the bias blocks,
* the common-mode stages and the trim filter's CMFF OTAs are schematic, the bench's own loads.
.include $ROOT/cells/ota_cmff.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/cmamp.spice

* filter for the trim search only
.include $ROOT/benches/filter.inc
Vdd vdd 0 {vdd}
Vsp a vcm dc 0 ac 0.5
Vsn b vcm dc 0 ac 0.5 180

* references of the cells under test and of their loads
* The loads get a reference of their own, so that their currents do not move the vcm that the
* loops compare against.
Xbiasref vref vcas vbp vdd 0 bias
Xbiasload vload vcasload vbpload vdd 0 bias
Cwref vref 0 60f
Cwcas vcas 0 60f
Cwbp vbp 0 60f

* Node networks, top-ups and routing estimates are the filter's. At nodes 2 and 3 the wiring adds
* the drawn output wiring of the two writing cells (30 fF a side each, extracted), which their
* schematic stand-ins lack.

* load of each reader's outputs, in place of the next node
.subckt nextnode p n vload vss
XRp p vload vss sky130_fd_pr__res_high_po w=0.69 l=8.17
XRn n vload vss sky130_fd_pr__res_high_po w=0.69 l=8.17
XCp p vss sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
XCn n vss sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
.ends nextnode

* node 1: written by the input OTA and g_21, read by its cell alone
Xcell1 s1p s1n f1p f1n cmc1 o1p o1n q1 m1 t0 t1 t2 mode vref vdd 0 ota_node
Xamp1 m1 d1 vcas vbp vdd 0 cmamp fingers=10
Cwq1 q1 0 15f
Cwm1 m1 0 10f
Xnext1 o1p o1n vload 0 nextnode
Xw1in vref vref s1p s1n vdd 0 ota_cmff size=1.303
Xw1g21 vref vref s1p s1n vdd 0 ota_cmff size=0.651
XR11p s1p mid1 0 sky130_fd_pr__res_high_po w=0.69 l=8.17
XR11n s1n mid1 0 sky130_fd_pr__res_high_po w=0.69 l=8.17
XCm1 mid1 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
XCt1p s1p 0 sky130_fd_pr__cap_mim_m3_1 w=13.79 l=13.79
XCt1n s1n 0 sky130_fd_pr__cap_mim_m3_1 w=13.79 l=13.79
XRcm1 cmc1 cmr1 0 sky130_fd_pr__res_high_po w=0.69 l=4.4
XCcm1 cmr1 0 sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7
Cw1p s1p 0 20f
Cw1n s1n 0 20f

* node 2: written by the cells of nodes 1 and 3, read by its cell, g_12 and g_32
Xcell2 s2p s2n f2p f2n cmc2 o2p o2n q2 m2 t0 t1 t2 mode vref vdd 0 ota_node
Xamp2 m2 d2 vcas vbp vdd 0 cmamp fingers=13
Cwq2 q2 0 15f
Cwm2 m2 0 10f
Xnext2 o2p o2n vload 0 nextnode
Xw2node1 vref vref s2p s2n vdd 0 ota_cmff size=1.35
Xw2node3 vref vref s2n s2p vdd 0 ota_cmff size=1.35
Xr2g21 s2p s2n r21p r21n vdd 0 ota_cmff size=0.651
Xnext21 r21p r21n vload 0 nextnode
Xr2g23 s2p s2n r23p r23n vdd 0 ota_cmff size=0.821
Xnext23 r23p r23n vload 0 nextnode
XCt2p s2p 0 sky130_fd_pr__cap_mim_m3_1 w=11.19 l=11.19
XCt2n s2n 0 sky130_fd_pr__cap_mim_m3_1 w=11.19 l=11.19
XRcm2 cmc2 cmr2 0 sky130_fd_pr__res_high_po w=0.69 l=3.4
XCp2 cmc2 cmr2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCcm2 cmr2 0 sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7
Cw2p s2p 0 80f
Cw2n s2n 0 80f

* node 3: written by the cells of nodes 2 and 4, g_23 and g_43, read by its cell and g_34
Xcell3 s3p s3n f3p f3n cmc3 o3p o3n q3 m3 t0 t1 t2 mode vref vdd 0 ota_node
Xamp3 m3 d3 vcas vbp vdd 0 cmamp fingers=13
Cwq3 q3 0 15f
Cwm3 m3 0 10f
Xnext3 o3p o3n vload 0 nextnode
Xw3node2 vref vref s3p s3n vdd 0 ota_cmff size=1.35
Xw3node4 vref vref s3n s3p vdd 0 ota_cmff size=1.35
Xw3g23 vref vref s3p s3n vdd 0 ota_cmff size=0.821
Xw3g43 vref vref s3n s3p vdd 0 ota_cmff size=0.821
Xr3g34 s3p s3n r34p r34n vdd 0 ota_cmff size=6.252
Xnext34 r34p r34n vload 0 nextnode
XCt3p s3p 0 sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12
XCt3n s3n 0 sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12
XRcm3 cmc3 cmr3 0 sky130_fd_pr__res_high_po w=0.69 l=2.2
XCcm3 cmr3 0 sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7
Cw3p s3p 0 85f
Cw3n s3n 0 85f

* node 4: the output, written by g_34, read by its cell and g_43, loaded by the ADC
Xcell4 s4p s4n f4p f4n cmc4 o4p o4n q4 m4 t0 t1 t2 mode vref vdd 0 ota_node
Xamp4 m4 d4 vcas vbp vdd 0 cmamp fingers=4
Cwq4 q4 0 15f
Cwm4 m4 0 10f
Xnext4 o4p o4n vload 0 nextnode
Xw4g34 vref vref s4p s4n vdd 0 ota_cmff size=6.252
Xr4g43 s4p s4n r43p r43n vdd 0 ota_cmff size=0.821
Xnext43 r43p r43n vload 0 nextnode
XR44 s4p s4n 0 sky130_fd_pr__res_high_po w=3.84 l=10.1
Cl4p s4p 0 300f
Cl4n s4n 0 300f
XRcm4 cmc4 cmr4 0 sky130_fd_pr__res_high_po w=0.69 l=17.3
XCcm4 cmr4 0 sky130_fd_pr__cap_mim_m3_1 w=42.4 l=42.4
Cw4p s4p 0 30f
Cw4n s4n 0 30f

* loop breaks: a series source from each feedback output to its node, and a current source
* into the feedback output
Vb1p s1p f1p 0
Vb1n s1n f1n 0
Vb2p s2p f2p 0
Vb2n s2n f2n 0
Vb3p s3p f3p 0
Vb3n s3n f3n 0
Vb4p s4p f4p 0
Vb4n s4n f4n 0
Ib1p 0 f1p 0
Ib1n 0 f1n 0
Ib2p 0 f2p 0
Ib2n 0 f2n 0
Ib3p 0 f3p 0
Ib3n 0 f3n 0
Ib4p 0 f4p 0
Ib4n 0 f4n 0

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
  let vx = (v(s{$node}p) + v(s{$node}n)) / 2
  let vy = (v(f{$node}p) + v(f{$node}n)) / 2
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
