* Fourth-order Bessel-Thomson OTA-C lowpass

.subckt bessel_lpf inp inn outp outn t0 t1 t2 mode vcm vdd vss
* each node's feedback outputs close on the node itself
Xladder inp inn x1p x1n x1p x1n x2p x2n x2p x2n x3p x3n x3p x3n outp outn outp outn
+ q1 q1 q2 q2 q3 q3 q4 q4 t0 t1 t2 mode vcm vdd vss bessel_ladder
.ends bessel_lpf

* The ladder with the common-mode feedback outputs of its nodes (c1p to c4n) and its common-mode
* stages' outputs (d1 to d4, against the banks' returns q1 to q4) as pins, so that a testbench can
* open each loop there
.subckt bessel_ladder inp inn x1p x1n c1p c1n x2p x2n c2p c2n x3p x3n c3p c3n outp outn c4p c4n
+ d1 q1 d2 q2 d3 q3 d4 q4 t0 t1 t2 mode vcm vdd vss
Xbias vcm vcas vbp vdd vss bias

* node cells: each reads its node and writes the next
Xnode1 x1p x1n c1p c1n cmc1 x2p x2n q1 m1 t0 t1 t2 mode vcm vdd vss ota_node
Xnode2 x2p x2n c2p c2n cmc2 x3p x3n q2 m2 t0 t1 t2 mode vcm vdd vss ota_node
Xnode3 x3p x3n c3p c3n cmc3 x2n x2p q3 m3 t0 t1 t2 mode vcm vdd vss ota_node
Xnode4 outp outn c4p c4n cmc4 x3n x3p q4 m4 t0 t1 t2 mode vcm vdd vss ota_node

* common-mode admittance stages, one a node
* Nodes 2 and 3 have no termination, so they take the most fingers. Node 1 keeps ten beside its
* split termination. Node 4 keeps four: its common mode at 2f cancels part of the readers' own
* third-order term: each step down from ten fingers there raised HD3 at ss_cold, nominal and
* worst of 16, with HD2 within 0.1 dB (hd, 16 samples, extracted node cells; design notes).
Xamp1 m1 d1 vcas vbp vdd vss cmamp fingers=10
Xamp2 m2 d2 vcas vbp vdd vss cmamp fingers=13
Xamp3 m3 d3 vcas vbp vdd vss cmamp fingers=13
Xamp4 m4 d4 vcas vbp vdd vss cmamp fingers=4

* couplings without common-mode feedback, sizes in unit OTAs (303 uS at tt): g / g0 / 0.925 x 1.35,
* since the full OTA of each node, GF = 0.925 g0, is 1.35 units
* The input OTA takes the largest swing of any, since the source makes up the ladder's loss: at
* 1.62 V and 85 C with the bias current high, 300 mVpp out takes up to 860 mVpp in. Its drivers and
* detectors are 1.67/2 um fingers, whose gates load only the source: at vcm they carry the current
* of the 1/1 um ones with about 10% less gm, which costs 1 dB of passband gain and no supply
* current. Its PMOS fingers are twice as wide, which keeps its mirrors further from the triode
* edge (design notes, HD3 at low supply with the bias current high)
Xin inp inn x1p x1n vdd vss ota_cmff size=1.303 pwidth=5.46 nwidth=1.67 nlength=2
Xg21 x2p x2n x1n x1p vdd vss ota_cmff size=0.651
Xg23 x2p x2n x3p x3n vdd vss ota_cmff size=0.821
Xg43 outp outn x3n x3p vdd vss ota_cmff size=0.821
Xg34 x3p x3n outp outn vdd vss ota_cmff size=6.252

* terminations g_11 and g_44 as kit resistors between the two sides of their node: a resistor of
* 2/g gives each side the differential conductance g of a self-connected CMFF OTA, with no
* common-mode conductance, no supply current and no distortion. Its value tracks the bias
* resistor (same res_high_po, 0.69 um wide per 5.28 kohm), as every gm does. Both are 10% below
* 2/g: the extra damping offsets the excess phase of the OTAs, which peaked the group delay by
* 6.4% at ff_cold at the nominal value (2.8% at ff_cold and tt with 10% less, ac)
* node 1: g_11 = 0.651 x 303 uS, 2/g = 10.1 kohm, 9.1 kohm, split in two halves at mid1. A 10 pF
* MIM capacitor holds mid1 at AC, so node 1 gets about 150 uS a side of linear common-mode
* conductance at 10 MHz with no DC path, against 130 uS of node capacitance: the worst of 16
* samples' HD2 improves about 4 dB at ss_cold and at tt (hd). The same split at node 4 cost
* 5 dB of nominal HD3 at ss_cold and was not kept (design notes).
XR11p x1p mid1 vss sky130_fd_pr__res_high_po w=0.69 l=8.17
XR11n x1n mid1 vss sky130_fd_pr__res_high_po w=0.69 l=8.17
XCm1 mid1 vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
* node 4: g_44 = 6.252 x 303 uS, 2/g = 1.06 kohm, 0.95 kohm
XR44 outp outn vss sky130_fd_pr__res_high_po w=3.84 l=10.1

* common-mode loop networks
* Each OTA integrates on its cmc, so the network's zero sets the phase margin. Node 1: 2.6 kohm
* and 14 pF, zero near 4.4 MHz, since the split termination adds a common-mode pole near the
* crossover (51 degrees at ff_cold code 7 with node 2's network, 63 with this one), and a loop
* gain of 0.19 at 20 MHz at ff_cold (cmloop), against the 2f common mode behind HD3
XRcm1 cmc1 cmr1 vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XCcm1 cmr1 vss sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7
* node 2: 2.1 kohm and 14 pF, zero near 5.3 MHz, so that fast transistors at -40 C and 1.98 V
* with high R and C keep 52 degrees at the 0.9 MHz crossover, where 1.56 kohm left 48.9
* (cmloop). 5 pF across the resistor, a pole near 15 MHz, holds the loop's gain at 20 MHz near
* that of 1.56 kohm: without it HD3 over the samples at ss_cold lost 0.5 dB, with it it gains
* 1 dB (hd)
XRcm2 cmc2 cmr2 vss sky130_fd_pr__res_high_po w=0.69 l=3.4
XCp2 cmc2 cmr2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCcm2 cmr2 vss sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7
* node 3: 1.56 kohm and 14 pF, zero near 7 MHz, 52 degrees at the same crossing (cmloop)
XRcm3 cmc3 cmr3 vss sky130_fd_pr__res_high_po w=0.69 l=2.2
XCcm3 cmr3 vss sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7
* node 4: 8.7 kohm and 3.6 pF, a loop gain of 0.86 at 20 MHz at tt as before, since its own
* common mode at f is held by speed
XRcm4 cmc4 cmr4 vss sky130_fd_pr__res_high_po w=0.69 l=17.3
XCcm4 cmr4 vss sky130_fd_pr__cap_mim_m3_1 w=42.4 l=42.4

* top-up pairs that give nodes 1 to 3 the untrimmed capacitance of node 4 (load, wiring, readers'
* gates and writers' drains). Set on the extracted node cell, whose output wiring (30 fF a side)
* lands on nodes 2 and 3 twice; benches/blocks/node_cap.sp then reads 2.03 pF a side at code 3 at
* all four nodes
* node 1: 389 fF
XCt1p x1p vss sky130_fd_pr__cap_mim_m3_1 w=13.79 l=13.79
XCt1n x1n vss sky130_fd_pr__cap_mim_m3_1 w=13.79 l=13.79
* node 2: 257 fF
XCt2p x2p vss sky130_fd_pr__cap_mim_m3_1 w=11.19 l=11.19
XCt2n x2n vss sky130_fd_pr__cap_mim_m3_1 w=11.19 l=11.19
* node 3: 79 fF
XCt3p x3p vss sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12
XCt3n x3n vss sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12

* estimated wire loads of the routing between the cells, which is not drawn; the wiring inside
* each node cell is extracted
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
Cwbp vbp vss 60f
Cwcas vcas vss 60f
Cwq1 q1 vss 15f
Cwq2 q2 vss 15f
Cwq3 q3 vss 15f
Cwq4 q4 vss 15f
Cwm1 m1 vss 10f
Cwm2 m2 vss 10f
Cwm3 m3 vss 10f
Cwm4 m4 vss 10f
.ends bessel_ladder
