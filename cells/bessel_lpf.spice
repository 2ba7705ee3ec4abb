* Fourth-order Bessel-Thomson OTA-C lowpass

.subckt bessel_lpf inp inn outp outn t0 t1 t2 vcm vdd vss
* each node's feedback outputs close on the node itself
Xladder inp inn x1p x1n x1p x1n x2p x2n x2p x2n x3p x3n x3p x3n outp outn outp outn t0 t1 t2 vcm
+ vdd vss bessel_ladder
.ends bessel_lpf

* The ladder with the common-mode feedback outputs of its nodes (c1p to c4n) as pins, so that a
* testbench can open each loop there
.subckt bessel_ladder inp inn x1p x1n c1p c1n x2p x2n c2p c2n x3p x3n c3p c3n outp outn c4p c4n
+ t0 t1 t2 vcm vdd vss
Xbias vcm vdd vss bias

* node cells: each reads its node and writes the next
Xnode1 x1p x1n c1p c1n cmc1 x2p x2n t0 t1 t2 vcm vdd vss ota_node
Xnode2 x2p x2n c2p c2n cmc2 x3p x3n t0 t1 t2 vcm vdd vss ota_node
Xnode3 x3p x3n c3p c3n cmc3 x2n x2p t0 t1 t2 vcm vdd vss ota_node
Xnode4 outp outn c4p c4n cmc4 x3n x3p t0 t1 t2 vcm vdd vss ota_node

* couplings without common-mode feedback, sizes in units of the full OTA
Xin inp inn x1p x1n vdd vss ota_cmff size=0.965
Xg11 x1p x1n x1n x1p vdd vss ota_cmff size=0.482
Xg21 x2p x2n x1n x1p vdd vss ota_cmff size=0.482
Xg23 x2p x2n x3p x3n vdd vss ota_cmff size=0.608
Xg43 outp outn x3n x3p vdd vss ota_cmff size=0.608
Xg34 x3p x3n outp outn vdd vss ota_cmff size=4.631

* the output termination is a full OTA, so that node 4 has a common-mode loop gain near 4 like the
* other nodes, and not 0.9 from Xnode4 alone against the output conductance of 10 OTA units
Xg44 outp outn c4p c4n cmc4 outn outp vcm vdd vss ota_full size=4.631

* slow common-mode loops at nodes 1 to 3: pole near 2 MHz, zero near 14 MHz
XRcm1 cmc1 cmr1 vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XCcm1 cmr1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5
XRcm2 cmc2 cmr2 vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XCcm2 cmr2 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5
XRcm3 cmc3 cmr3 vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XCcm3 cmr3 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5

* node 4 shares one cmc between Xnode4 and Xg44, 5.6 times the diode of nodes 1 to 3; 10 pF there
* gives its fast loop 72 degrees of phase margin and a loop gain of 1.1 at 20 MHz at tt
* (benches/cmloop.sp), where 2 pF leaves 50 degrees and 20 pF slows the loop to 0.6 at 20 MHz
XCcm4 cmc4 vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* top-up pairs that give nodes 1 to 3 the untrimmed capacitance of node 4 (0.35 pF a side at tt,
* from benches/blocks/node_cap.sp: 53, 106, 229 and 354 fF outside the bank at nodes 1 to 4)
* node 1: 301 fF
XCt1p x1p vss sky130_fd_pr__cap_mim_m3_1 w=12.11 l=12.11
XCt1n x1n vss sky130_fd_pr__cap_mim_m3_1 w=12.11 l=12.11
* node 2: 247 fF
XCt2p x2p vss sky130_fd_pr__cap_mim_m3_1 w=10.97 l=10.97
XCt2n x2n vss sky130_fd_pr__cap_mim_m3_1 w=10.97 l=10.97
* node 3: 125 fF
XCt3p x3p vss sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.74
XCt3n x3n vss sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.74

* estimated wire loads
Cw1p x1p vss 20f
Cw1n x1n vss 20f
Cw2p x2p vss 20f
Cw2n x2n vss 20f
Cw3p x3p vss 25f
Cw3n x3n vss 25f
Cw4p outp vss 30f
Cw4n outn vss 30f
Cwinp inp vss 10f
Cwinn inn vss 10f
Cwcm vcm vss 60f
.ends bessel_ladder
