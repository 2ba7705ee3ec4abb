* Common-mode admittance stage

* The bank's capacitors of both sides return to q, and its sensing pair to m. The stage drives q
* against the node common mode seen at m, so the bank carries a common-mode current of about
* k gm / 2 a side, with k = 2 Cs / (2 Cs + Cm), while the differential signal sees q and m as
* ground. Its own noise reaches both sides through equal capacitors, as common mode.
.subckt cmamp m q vcas vbp vdd vss fingers=8

* NMOS input
* fingers of the bias block's reference, in weak inversion; at L = 0.25 the gate is near 3.7 fF a
* finger, so m keeps most of the sensed common mode
xinn dn m vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 mult={fingers} m={fingers} ad=0.986 as=0.986 pd=7.38 ps=7.38
* cascode, so that q sees a current source and m no Miller load
xcas q vcas dn vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 mult={fingers} m={fingers} ad=0.986 as=0.986 pd=7.38 ps=7.38

* PMOS load
* the same number of fingers of the vbp diode; L = 1 for a low output conductance at q
xload q vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 mult={fingers} m={fingers} ad=2.175 as=2.175 pd=15.58 ps=15.58

* DC bias of m
* A back-to-back PMOS pseudo-resistor from q makes the input a diode at DC, so the input takes
* exactly the load's current and q needs no other servo. Two load current sources against each
* other would put their mismatch, 14% at ss_cold, on q; a poly resistor large enough to stay out
* of the band would add a second integration to q's and ring near 10 MHz.
xpra mid mid q q sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprb mid mid m m sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cmamp
