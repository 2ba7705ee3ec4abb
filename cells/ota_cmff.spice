* CMFF-only OTA
.subckt ota_cmff inp inn outp outn vdd vss size=1 pwidth=2.73 nwidth=1.0 nlength=1
* Every width scales with size; the input OTA alone sets other finger sizes (bessel_lpf.spice)

* drivers
* four fingers each, the detector's finger, so the detector keeps a quarter of the driver
* current at every corner; 1/1 um fingers give 2 Id / gm = 0.38 V at tt (benches/blocks/bias_op.sp),
* L=1 for flicker
xdrvp loadp inp vss vss sky130_fd_pr__nfet_01v8 w={size*nwidth} l={nlength} mult=4 m=4 ad={0.29*size*nwidth} as={0.29*size*nwidth} pd={2*(size*nwidth+0.29)} ps={2*(size*nwidth+0.29)}
xdrvn loadn inn vss vss sky130_fd_pr__nfet_01v8 w={size*nwidth} l={nlength} mult=4 m=4 ad={0.29*size*nwidth} as={0.29*size*nwidth} pd={2*(size*nwidth+0.29)} ps={2*(size*nwidth+0.29)}

* output mirrors, B = 1
* Every PMOS finger of the OTA is pwidth/0.6 um (2.73/0.6 by default), so all run at one current
* density and the CMFF and feedback copies track the mirror. LVT, since pfet_01v8 needs 0.46 V
* more Vsg than the drivers can spare at 1.62 V. W/L = 4.55 holds the Vdsat that HD3 at ss_hot
* needs, and L = 0.6 rather than 0.5 cuts the load-to-mirror threshold error, the main source of
* common mode at f. Longer fingers lower the mirror pole and the output conductance that damps
* nodes 2 and 3: at 0.7 um the noise reached 460 uVrms at 85 C, at 0.75 um ff_cold peaked to
* 51 MHz at code 7
xloadp loadp loadp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*pwidth} l=0.6 mult=8 m=8 ad={0.29*size*pwidth} as={0.29*size*pwidth} pd={2*(size*pwidth+0.29)} ps={2*(size*pwidth+0.29)}
xloadn loadn loadn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*pwidth} l=0.6 mult=8 m=8 ad={0.29*size*pwidth} as={0.29*size*pwidth} pd={2*(size*pwidth+0.29)} ps={2*(size*pwidth+0.29)}
xmirp outp loadp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*pwidth} l=0.6 mult=8 m=8 ad={0.29*size*pwidth} as={0.29*size*pwidth} pd={2*(size*pwidth+0.29)} ps={2*(size*pwidth+0.29)}
xmirn outn loadn vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*pwidth} l=0.6 mult=8 m=8 ad={0.29*size*pwidth} as={0.29*size*pwidth} pd={2*(size*pwidth+0.29)} ps={2*(size*pwidth+0.29)}

* common-mode detector
* one driver finger each, a quarter of a driver
xdetp detect inp vss vss sky130_fd_pr__nfet_01v8 w={size*nwidth} l={nlength} ad={0.29*size*nwidth} as={0.29*size*nwidth} pd={2*(size*nwidth+0.29)} ps={2*(size*nwidth+0.29)}
xdetn detect inn vss vss sky130_fd_pr__nfet_01v8 w={size*nwidth} l={nlength} ad={0.29*size*nwidth} as={0.29*size*nwidth} pd={2*(size*nwidth+0.29)} ps={2*(size*nwidth+0.29)}
* load fingers, so the copy sees the output mirror's drain voltage and carries the detector's
* half of Id into the leg
xdetload detect detect vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*pwidth} l=0.6 mult=4 m=4 ad={0.29*size*pwidth} as={0.29*size*pwidth} pd={2*(size*pwidth+0.29)} ps={2*(size*pwidth+0.29)}
xdetcopy sinkgate detect vdd vdd sky130_fd_pr__pfet_01v8_lvt w={size*pwidth} l=0.6 mult=4 m=4 ad={0.29*size*pwidth} as={0.29*size*pwidth} pd={2*(size*pwidth+0.29)} ps={2*(size*pwidth+0.29)}

* feedforward sinks
* Vgs near vcm puts the leg and its copies at the output voltages. L=1 keeps the sink gate pole
* high: the common-mode residue at 80 MHz is 19% of gm (benches/blocks/ota_cm_residue.sp), where
* L=2 gave 58% and oscillated the filter in common mode; one leg finger at a quarter of Id gave 29%
* and too much node-4 common mode at 2f
xsinkleg sinkgate sinkgate vss vss sky130_fd_pr__nfet_01v8 w={size*0.875} l=1 mult=2 m=2 ad={0.29*size*0.875} as={0.29*size*0.875} pd={2*(size*0.875+0.29)} ps={2*(size*0.875+0.29)}
* twice the leg, so each removes Id; 1.3% wider than the leg's finger centres the common-mode
* output current of the five corners on zero: -0.35 to +0.25 uA a side (benches/blocks/ota_op.sp)
xsinkp outp sinkgate vss vss sky130_fd_pr__nfet_01v8 w={size*0.886} l=1 mult=4 m=4 ad={0.29*size*0.886} as={0.29*size*0.886} pd={2*(size*0.886+0.29)} ps={2*(size*0.886+0.29)}
xsinkn outn sinkgate vss vss sky130_fd_pr__nfet_01v8 w={size*0.886} l=1 mult=4 m=4 ad={0.29*size*0.886} as={0.29*size*0.886} pd={2*(size*0.886+0.29)} ps={2*(size*0.886+0.29)}
.ends
