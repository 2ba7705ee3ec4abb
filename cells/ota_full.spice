* Full OTA with CMFB
.subckt ota_full inp inn cmp cmn cmc outp outn vcm vdd vss size=1 fb=1
* Every width scales with size, so a larger copy keeps the current densities of the unit OTA.
* fb scales the common-mode feedback branches alone (reference, feedback copy, feedback sinks and
* sources): their transconductance and their standing current.

* drivers
* 0.40 V Vov at tt, L=1 for flicker
xdrvp loadp inp vss vss sky130_fd_pr__nfet_01v8 w={size*3.6} l=1 ad={0.29*size*3.6} as={0.29*size*3.6} pd={2*(size*3.6+0.29)} ps={2*(size*3.6+0.29)}
xdrvn loadn inn vss vss sky130_fd_pr__nfet_01v8 w={size*3.6} l=1 ad={0.29*size*3.6} as={0.29*size*3.6} pd={2*(size*3.6+0.29)} ps={2*(size*3.6+0.29)}

* output mirrors, B = 1
* LVT leaves the drivers headroom at 1.62 V, L=0.5 keeps the mirror pole near 1 GHz
xloadp loadp loadp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*1.75} l=0.5 mult=8 m=8 ad={0.29*size*1.75} as={0.29*size*1.75} pd={2*(size*1.75+0.29)} ps={2*(size*1.75+0.29)}
xloadn loadn loadn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*1.75} l=0.5 mult=8 m=8 ad={0.29*size*1.75} as={0.29*size*1.75} pd={2*(size*1.75+0.29)} ps={2*(size*1.75+0.29)}
xmirp outp loadp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*1.75} l=0.5 mult=8 m=8 ad={0.29*size*1.75} as={0.29*size*1.75} pd={2*(size*1.75+0.29)} ps={2*(size*1.75+0.29)}
xmirn outn loadn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*1.75} l=0.5 mult=8 m=8 ad={0.29*size*1.75} as={0.29*size*1.75} pd={2*(size*1.75+0.29)} ps={2*(size*1.75+0.29)}

* common-mode detector
* quarter-width driver copies, 10% wider against their narrow-width loss
xdetp detect inp vss vss sky130_fd_pr__nfet_01v8 w={size*0.99} l=1 ad={0.29*size*0.99} as={0.29*size*0.99} pd={2*(size*0.99+0.29)} ps={2*(size*0.99+0.29)}
xdetn detect inn vss vss sky130_fd_pr__nfet_01v8 w={size*0.99} l=1 ad={0.29*size*0.99} as={0.29*size*0.99} pd={2*(size*0.99+0.29)} ps={2*(size*0.99+0.29)}
* load fingers, so the copy sees the output mirror's drain voltage
xdetload detect detect vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*1.75} l=0.5 mult=4 m=4 ad={0.29*size*1.75} as={0.29*size*1.75} pd={2*(size*1.75+0.29)} ps={2*(size*1.75+0.29)}
xdetcopy sinkgate detect vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*1.75} l=0.5 mult=4 m=4 ad={0.29*size*1.75} as={0.29*size*1.75} pd={2*(size*1.75+0.29)} ps={2*(size*1.75+0.29)}

* feedforward sinks
* Vgs near vcm puts the leg and its copy at the output voltages; L=1 puts the sink gate pole near
* 0.35 GHz, where L=2 left it near 90 MHz and the residual common-mode gain oscillated the filter
xsinkleg sinkgate sinkgate vss vss sky130_fd_pr__nfet_01v8 w={size*0.875} l=1 mult=2 m=2 ad={0.29*size*0.875} as={0.29*size*0.875} pd={2*(size*0.875+0.29)} ps={2*(size*0.875+0.29)}
* twice the leg, so each removes Id; 1.7% wider makes up for the leg's lower Vds and nulls the
* common-mode output current at vcm at tt
xsinkp outp sinkgate vss vss sky130_fd_pr__nfet_01v8 w={size*0.89} l=1 mult=4 m=4 ad={0.29*size*0.89} as={0.29*size*0.89} pd={2*(size*0.89+0.29)} ps={2*(size*0.89+0.29)}
xsinkn outn sinkgate vss vss sky130_fd_pr__nfet_01v8 w={size*0.89} l=1 mult=4 m=4 ad={0.29*size*0.89} as={0.29*size*0.89} pd={2*(size*0.89+0.29)} ps={2*(size*0.89+0.29)}

* feedback sink copy
* half the detector current, so a capacitor on cmc slows only this path
xfbcopy cmc detect vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*fb*1.75} l=0.5 mult=2 m=2 ad={0.29*size*fb*1.75} as={0.29*size*fb*1.75} pd={2*(size*fb*1.75+0.29)} ps={2*(size*fb*1.75+0.29)}
xfbleg cmc cmc vss vss sky130_fd_pr__nfet_01v8 w={size*fb*0.875} l=2 mult=2 m=2 ad={0.29*size*fb*0.875} as={0.29*size*fb*0.875} pd={2*(size*fb*0.875+0.29)} ps={2*(size*fb*0.875+0.29)}
* 2.5 x the leg, ACMD/2 x the detector current
xfbsinkp cmp cmc vss vss sky130_fd_pr__nfet_01v8 w={size*fb*0.875} l=2 mult=5 m=5 ad={0.29*size*fb*0.875} as={0.29*size*fb*0.875} pd={2*(size*fb*0.875+0.29)} ps={2*(size*fb*0.875+0.29)}
xfbsinkn cmn cmc vss vss sky130_fd_pr__nfet_01v8 w={size*fb*0.875} l=2 mult=5 m=5 ad={0.29*size*fb*0.875} as={0.29*size*fb*0.875} pd={2*(size*fb*0.875+0.29)} ps={2*(size*fb*0.875+0.29)}

* common-mode reference
* one detector device at vcm, 0.25 Id
xref refgate vcm vss vss sky130_fd_pr__nfet_01v8 w={size*fb*0.99} l=1 ad={0.29*size*fb*0.99} as={0.29*size*fb*0.99} pd={2*(size*fb*0.99+0.29)} ps={2*(size*fb*0.99+0.29)}
xrefload refgate refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*fb*1.75} l=0.5 mult=2 m=2 ad={0.29*size*fb*1.75} as={0.29*size*fb*1.75} pd={2*(size*fb*1.75+0.29)} ps={2*(size*fb*1.75+0.29)}
* 2.5 x the reference, ACMD/2 x the detector pair's current at vcm
xfbsrcp cmp refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*fb*1.75} l=0.5 mult=5 m=5 ad={0.29*size*fb*1.75} as={0.29*size*fb*1.75} pd={2*(size*fb*1.75+0.29)} ps={2*(size*fb*1.75+0.29)}
xfbsrcn cmn refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*fb*1.75} l=0.5 mult=5 m=5 ad={0.29*size*fb*1.75} as={0.29*size*fb*1.75} pd={2*(size*fb*1.75+0.29)} ps={2*(size*fb*1.75+0.29)}
.ends
