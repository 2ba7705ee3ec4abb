* Common-mode admittance stage

* The bank's capacitors of both sides return to q, and its sensing pair to m. The stage drives q
* against the node common mode seen at m, so the bank carries a common-mode current of about
* k gm / 2 a side, with k = 2 Cs / (2 Cs + Cm), while the differential signal sees q and m as
* ground. Its own noise reaches both sides through equal capacitors, as common mode.
.subckt cmamp m q vbn vdd vss

* NMOS input
* eight fingers of the bias block's vbn diode, 60 uA at tt; L = 0.25 keeps the gate, and with it
* the load on m, near 30 fF at gm/Id of about 19
xinn q m vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 mult=8 m=8 ad=0.986 as=0.986 pd=7.38 ps=7.38
* 200 kohm from vbn, a highpass near 2 MHz with m's 0.36 pF
xrm m vbn vss sky130_fd_pr__res_high_po w=0.35 l=200

* PMOS input
* driven from m through cc, and diode-connected through rp at DC, so it carries the NMOS current
* and sets q at vdd - Vsg
xinp q gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 mult=8 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* five times the PMOS gate
xcc gp m sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xrp gp q vss sky130_fd_pr__res_high_po w=0.35 l=200
.ends cmamp
