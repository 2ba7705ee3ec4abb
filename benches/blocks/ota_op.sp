* OTA operating point and headroom
.include $ROOT/cells/ota_full.spice

vdd vdd 0 {vdd}
vcm vcm 0 dc 0.96
vrep rep 0 dc 0.96
* driver replica
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* signal peak on inputs and outputs
vinp inp vcm dc 0
vinn inn vcm dc 0
voutp outp vcm dc 0
voutn outn vcm dc 0
vcmp cmp vcm dc 0
vcmn cmn vcm dc 0
xdut inp inn cmp cmn cmc outp outn vcm vdd 0 ota_full

.control
set noaskquit

* made before the first analysis, so that they outlive each analysis's plot
let worst_margin = 10
let quiescent_ua = 0
let offset_ua = 0
let cmfb_offset_ua = 0
save rep @m.xrep.msky130_fd_pr__nfet_01v8[gm]

* find the input common mode
dc vrep 0.7 1.3 0.0005
let gmrep = @m.xrep.msky130_fd_pr__nfet_01v8[gm]
meas dc vin_cm find v(rep) when gmrep=302e-6
set vin = $&vin_cm
alter vcm dc = $vin
alter vrep dc = $vin

* list every device
set nmos = ( drvp drvn detp detn sinkleg sinkp sinkn fbsinkp fbsinkn ref )
set pmos = ( loadp loadn mirp mirn detload detcopy fbcopy fbsrcp fbsrcn )

* quiescent point, then both signal peaks
foreach peak 0 0.075 -0.075
  alter vinp dc = $peak
  alter vinn dc = -$peak
  alter voutp dc = $peak
  alter voutn dc = -$peak
  save all
  op
  let supply = -i(vdd) * 1e6
  echo peak $peak supply_ua $&supply
  foreach dev $nmos
    let m = abs(@m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    let id = @m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[id] * 1e6
    let vov = 2 * @m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[id] / @m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[gm]
    echo margin $dev $&m id_ua $&id vov $&vov
    if m lt worst_margin
      let worst_margin = m
    end
  end
  foreach dev $pmos
    let m = abs(@m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let id = abs(@m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
    let vov = 2 * @m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[gm]
    echo margin $dev $&m id_ua $&id vov $&vov
    if m lt worst_margin
      let worst_margin = m
    end
  end
  let offp = i(voutp) * 1e6
  let offn = i(voutn) * 1e6
  let cmfb = i(vcmp) * 1e6
  let gate = v(xdut.sinkgate)
  echo out_offset_ua $&offp $&offn cmfb_ua $&cmfb sinkgate $&gate
  if $peak = 0
    let quiescent_ua = supply
    let offset_ua = offp
    let cmfb_offset_ua = cmfb
  end
end

* least Vds above Vdsat over every device and both peaks
let margin_mv = worst_margin * 1e3
let supply_ua = quiescent_ua
let out_offset_ua = offset_ua
let cmfb_ua = cmfb_offset_ua
print margin_mv supply_ua out_offset_ua cmfb_ua
.endc
.end
