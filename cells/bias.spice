* Constant-gm bias
.subckt bias vcm vcas vbp vdd vss

* beta-multiplier core
* half a driver (two of its 1 um fingers), so M1 runs at driver density near 30 uA and its
* mismatch stays near 1%
XM1 ref ref vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=1 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* K = 4 copies of M1
XM2 pgate ref src vss sky130_fd_pr__nfet_01v8 w=1.0 l=1 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5.3 kohm at tt, for 304 uS in a driver at tt (benches/blocks/bias_op.sp)
XR1 src vss vss sky130_fd_pr__res_high_po w=0.69 l=10.1

* PMOS mirror
* lvt keeps M2 saturated at ss_cold, L = 2 for matching and output resistance
XM3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 copy into M1
XM4 ref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* driver replica
* twice the M1 current for a device twice as wide
XM5 vcm pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 mult=8 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one driver, four 1 um fingers, so vcm sees about 3.3 kohm
XM6 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode stage bias
* A Vgs / R reference: XS1's Vgs across XRS sets the current, 7.0 uA at tt and 5.7 uA at ss_cold
* (bias_op), where the stages' gm/Id in weak inversion rises, so their gm nearly holds where the
* node common mode needs it, instead of falling with the main core's current to 59% of tt.
XRS vbn vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XS1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
* cascoded as the stages' inputs are, so that they copy its current exactly
XS1C sdrv vcas s1 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
XS2 sgate sdrv vbn vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.25 mult=8 m=8 ad=0.986 as=0.986 pd=7.38 ps=7.38
XS3 sgate sgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 mult=3 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4 sdrv sgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 mult=3 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* its start-up leg: XS9 lifts the follower gate until XS8 sees current
XS7 skick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS8 skick vbn vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
XS9 vdd skick sdrv vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate, 0.25 V above a reference finger, at a third of the reference current
XS5 vcas sgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRC vcas cfoot vss sky130_fd_pr__res_high_po w=0.35 l=108
XS6 cfoot cfoot vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38

* the reference current into one finger of the stages' PMOS load
XM12 sbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
XM12C vbp vcas sbp vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
XM13 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* start-up leg
* always on at 0.3 to 1 uA, overpowered by XM8 once the loop is live
XM7 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a copy of the M1 current, far above what XM7 can supply
XM8 kick ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls the mirror gate down while kick is high
XM9 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
