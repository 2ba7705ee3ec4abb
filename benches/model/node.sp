* Model characterisation: the node cell at the filter's bias

.include $ROOT/cells/ota_node.spice
.include $ROOT/benches/code.inc
Vdd vdd 0 {vdd}
Xbias vcm vcas vbp vdd 0 bias

* drives and holds from a copy of vcm, so that no load moves the bias block
Ecm cm 0 vcm 0 1
Vd d 0 dc 0 ac 1 sin(0 0 1)
Vc c 0 dc 0 ac 0
Edp dp cm d 0 0.5
Edn dn cm d 0 -0.5
Ecc cc cm c 0 1

* node cell, differential drive, feedback outputs held as well
* Its bank returns q and m to ground: the ideal drives take whatever the bank draws, so the
* output currents are those of the cell with its common-mode stage in place.
Xnd dp dn nfp nfn ncmc ndp ndn 0 0 t0 t1 t2 mode vcm vdd 0 ota_node
Vndp ndp cm 0
Vndn ndn cm 0
Vnfp nfp cm 0
Vnfn nfn cm 0
XRcm ncmc ncmr 0 sky130_fd_pr__res_high_po w=0.69 l=2.2
XCcm ncmr 0 sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7

* node cell, common-mode drive
Xnc cc cc ncfp ncfn nccmc ncp ncn 0 0 t0 t1 t2 mode vcm vdd 0 ota_node
Vncp ncp cm 0
Vncn ncn cm 0
Vncfp ncfp cm 0
Vncfn ncfn cm 0
XRcmc nccmc nccmr 0 sky130_fd_pr__res_high_po w=0.69 l=2.2
XCcmc nccmr 0 sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7

* differential output currents as voltages, 1 V per A, for the noise runs
Hn nn 0 poly(2) Vndp Vndn 0 1 -1
Hf nf 0 poly(2) Vnfp Vnfn 0 1 -1
Rnn nn 0 1meg
Rnf nf 0 1meg

.control
set wr_singlescale

* transconductance and common-mode residue against frequency
ac dec 20 1k 2g
let gm = i(vndp) - i(vndn)
wrdata gm.dat gm
alter vd acmag = 0
alter vc acmag = 1
ac dec 20 1k 2g
let residue = (i(vncp) + i(vncn)) / 2
wrdata residue.dat residue
alter vc acmag = 0
alter vd acmag = 1

* square-law common mode and cube of the main outputs in time, tone by tone
save v(d) i(vndp) i(vndn)
foreach tone 0.5e6 1e6 2e6 5e6 10e6 15e6 17.5e6 20e6 25e6 30e6 35e6
  alter @vd[sin] = [ 0 0.15 $tone ]
  let step = 1 / $tone / 200
  let stop = 6.5 / $tone
  let start = 2 / $tone
  tran $&step $&stop $&start $&step
  let common = (i(vndp) + i(vndn)) / 2
  let difference = i(vndp) - i(vndn)
  wrdata tone_{$tone}.dat v(d) common difference
end
alter @vd[sin] = [ 0 0 1 ]
save all

* output current noise of the main and the feedback outputs
noise v(nn) vd dec 10 1k 1g
setplot previous
let current_noise = onoise_spectrum
wrdata noise.dat current_noise
noise v(nf) vd dec 10 1k 1g
setplot previous
let feedback_noise = onoise_spectrum
wrdata noise_feedback.dat feedback_noise
.endc
.end
