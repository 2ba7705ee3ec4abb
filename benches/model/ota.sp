* Model characterisation: one CMFF OTA at the filter's bias

.include $ROOT/cells/ota_cmff.spice
Vdd vdd 0 {vdd}
.param osize=1
* finger sizes, which the model sets from the OTA that it characterises
.param opwidth=2.73
.param onwidth=1
.param onlength=1
Xbias vcm vcas vbp vdd 0 bias

* drives and holds from a copy of vcm, so that no load moves the bias block
Ecm cm 0 vcm 0 1
Vd d 0 dc 0 ac 1 sin(0 0 1)
Vc c 0 dc 0 ac 0
Edp dp cm d 0 0.5
Edn dn cm d 0 -0.5
Ecc cc cm c 0 1

* the OTA, differential drive, outputs held at vcm +- vo / 2
Xud dp dn udp udn vdd 0 ota_cmff size={osize} pwidth={opwidth} nwidth={onwidth} nlength={onlength}
Vo o 0 dc 0
Eop uhp cm o 0 0.5
Eon uhn cm o 0 -0.5
Vudp udp uhp 0
Vudn udn uhn 0

* the OTA, common-mode drive
Xuc cc cc ucp ucn vdd 0 ota_cmff size={osize} pwidth={opwidth} nwidth={onwidth} nlength={onlength}
Vucp ucp cm 0
Vucn ucn cm 0

* differential output currents as voltages, 1 V per A, for the noise runs
Hu nu 0 poly(2) Vudp Vudn 0 1 -1
Rnu nu 0 1meg

.control
set wr_singlescale

* operating point of the p side's devices
op
let drv_id = @m.xud.xdrvp.msky130_fd_pr__nfet_01v8[id]
let drv_gm = @m.xud.xdrvp.msky130_fd_pr__nfet_01v8[gm]
let load_id = -@m.xud.xloadp.msky130_fd_pr__pfet_01v8_lvt[id]
let load_gm = @m.xud.xloadp.msky130_fd_pr__pfet_01v8_lvt[gm]
let mirror_id = -@m.xud.xmirp.msky130_fd_pr__pfet_01v8_lvt[id]
let mirror_gm = @m.xud.xmirp.msky130_fd_pr__pfet_01v8_lvt[gm]
let detector_id = @m.xud.xdetp.msky130_fd_pr__nfet_01v8[id]
let detector_gm = @m.xud.xdetp.msky130_fd_pr__nfet_01v8[gm]
let detload_id = -@m.xud.xdetload.msky130_fd_pr__pfet_01v8_lvt[id]
let detload_gm = @m.xud.xdetload.msky130_fd_pr__pfet_01v8_lvt[gm]
let detcopy_id = -@m.xud.xdetcopy.msky130_fd_pr__pfet_01v8_lvt[id]
let detcopy_gm = @m.xud.xdetcopy.msky130_fd_pr__pfet_01v8_lvt[gm]
let leg_id = @m.xud.xsinkleg.msky130_fd_pr__nfet_01v8[id]
let leg_gm = @m.xud.xsinkleg.msky130_fd_pr__nfet_01v8[gm]
let sink_id = @m.xud.xsinkp.msky130_fd_pr__nfet_01v8[id]
let sink_gm = @m.xud.xsinkp.msky130_fd_pr__nfet_01v8[gm]
let vcm_v = v(vcm)
print vcm_v drv_id drv_gm load_id load_gm mirror_id mirror_gm detector_id detector_gm detload_id detload_gm detcopy_id detcopy_gm leg_id leg_gm sink_id sink_gm

* driver law: one driver's current against its gate, swept with the differential input
save v(dp) @m.xud.xdrvp.msky130_fd_pr__nfet_01v8[id] i(vudp) i(vudn)
dc vd -0.5 0.5 0.005
let gate = v(dp)
let drain_current = @m.xud.xdrvp.msky130_fd_pr__nfet_01v8[id]
let output = i(vudp) - i(vudn)
wrdata driver.dat gate drain_current output

* output currents against input and output voltage, for the terms that mix the two
save v(dp) v(dn) v(udp) v(udn) i(vudp) i(vudn)
dc vd -0.3 0.3 0.02 vo -0.3 0.3 0.02
let input = v(dp) - v(dn)
let output_voltage = v(udp) - v(udn)
let common = (i(vudp) + i(vudn)) / 2
let difference = i(vudp) - i(vudn)
wrdata surface.dat input output_voltage common difference

* transconductance and common-mode residue against frequency
save all
ac dec 20 1k 2g
let gm = i(vudp) - i(vudn)
wrdata gm.dat gm
alter vd acmag = 0
alter vc acmag = 1
ac dec 20 1k 2g
let residue = (i(vucp) + i(vucn)) / 2
wrdata residue.dat residue
alter vc acmag = 0
alter vd acmag = 1

* square-law common mode and cube of the output currents in time, tone by tone, since the
* output copies' poles move with the signal
save v(d) i(vudp) i(vudn)
foreach tone 0.5e6 1e6 2e6 5e6 10e6 15e6 17.5e6 20e6 25e6 30e6 35e6
  alter @vd[sin] = [ 0 0.15 $tone ]
  let step = 1 / $tone / 200
  let stop = 6.5 / $tone
  let start = 2 / $tone
  tran $&step $&stop $&start $&step
  let common = (i(vudp) + i(vudn)) / 2
  let difference = i(vudp) - i(vudn)
  wrdata tone_{$tone}.dat v(d) common difference
end
alter @vd[sin] = [ 0 0 1 ]
save all

* output current noise
noise v(nu) vd dec 10 1k 1g
setplot previous
let current_noise = onoise_spectrum
wrdata noise.dat current_noise
.endc
.end
