* Common-mode admittance stage

* The bank's capacitors of both sides return to q, and its sensing pair to m. The stage drives q
* against the node common mode seen at m, so above q's pole the bank carries a common-mode
* conductance of about k gm / 2 a side, with k = 2 Cs / (2 Cs + Cm), while the differential
* signal sees q and m as ground. Its own noise reaches both sides through equal capacitors, as
* common mode.
.subckt cmamp m q vcas vbp vdd vss fingers=8

* NMOS input
* Fingers of the bias block's reference finger, at its current density, in weak inversion: gm/Id
* is 19 at tt and 22 at ss_cold (7.4 and 5.7 uA a finger, bias_op), and a finger's gate is 4.1 fF,
* so m keeps about 0.8 of the sensed common mode. The PMOS load is not driven as well: a coupling
* capacitor to its gate loaded m by about 100 fF and cost more than the load's gm gave back.
xinn dn m vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 mult={fingers} m={fingers} ad=0.986 as=0.986 pd=7.38 ps=7.38
* cascode, so that q sees a current source and m no Miller load
xcas q vcas dn vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 mult={fingers} m={fingers} ad=0.986 as=0.986 pd=7.38 ps=7.38

* PMOS load
* fingers of the vbp diode; L = 1 keeps q's own conductance near 15 uS, well under the bank's
* 88 uS at 10 MHz at code 0
xload q vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 mult={fingers} m={fingers} ad=2.175 as=2.175 pd=15.58 ps=15.58

* DC bias of m
* A back-to-back PMOS pseudo-resistor from q makes the input a diode at DC, so it takes exactly
* the load's current and q needs no other servo. Two current sources against each other put
* their mismatch, 14% at ss_cold, on q and drove some samples' q to the rails, and a poly
* resistor large enough to stay out of the band adds a second integration to q's and rings near
* 10 MHz.
xpra mid mid q q sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprb mid mid m m sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cmamp
