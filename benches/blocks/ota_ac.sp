* OTA transconductance and output conductance
.include $ROOT/cells/ota_full.spice
.include $ROOT/cells/ota_cmff.spice

vdd vdd 0 {vdd}
vcm vcm 0 dc 0.96

* replica driver, gate found so that gm = 302 uS
vrep rep 0 dc 0.96
* driver replica
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* differential drive
vdfp dfp vcm dc 0 ac 0.5
vdfn dfn vcm dc 0 ac -0.5
xfulld dfp dfn vcm vcm fulldc fulldop fulldon vcm vdd 0 ota_full
vfulldp fulldop vcm dc 0
vfulldn fulldon vcm dc 0
xone_d dfp dfn onedop onedon vdd 0 ota_cmff size=1
vonedp onedop vcm dc 0
vonedn onedon vcm dc 0
xbig_d dfp dfn bigdop bigdon vdd 0 ota_cmff size=4.284
vbigdp bigdop vcm dc 0
vbigdn bigdon vcm dc 0

* common-mode drive
vcmin cmi vcm dc 0 ac 1
xfullc cmi cmi vcm vcm fullcc fullcop fullcon vcm vdd 0 ota_full
vfullcp fullcop vcm dc 0
vfullcn fullcon vcm dc 0
xone_c cmi cmi onecop onecon vdd 0 ota_cmff size=1
vonecp onecop vcm dc 0
vonecn onecon vcm dc 0
xbig_c cmi cmi bigcop bigcon vdd 0 ota_cmff size=4.284
vbigcp bigcop vcm dc 0
vbigcn bigcon vcm dc 0

* differential drive on the outputs
xfullo vcm vcm vcm vcm fulloc fulloop fulloon vcm vdd 0 ota_full
vfullop fulloop vcm dc 0 ac 0.5
vfullon fulloon vcm dc 0 ac -0.5
xone_o vcm vcm oneoop oneoon vdd 0 ota_cmff size=1
voneop oneoop vcm dc 0 ac 0.5
voneon oneoon vcm dc 0 ac -0.5
xbig_o vcm vcm bigoop bigoon vdd 0 ota_cmff size=4.284
vbigop bigoop vcm dc 0 ac 0.5
vbigon bigoon vcm dc 0 ac -0.5

.control
set noaskquit
save rep @m.xrep.msky130_fd_pr__nfet_01v8[gm] @m.xrep.msky130_fd_pr__nfet_01v8[id]

* find the input common mode
dc vrep 0.7 1.3 0.0005
let gmrep = @m.xrep.msky130_fd_pr__nfet_01v8[gm]
meas dc vin_cm find v(rep) when gmrep=302e-6
set vin = $&vin_cm
alter vcm dc = $vin
alter vrep dc = $vin

* check the operating point
save all
op
print i(vfulldp) i(vonedp) i(vbigdp) v(xone_d.sinkgate) v(xone_d.loadp) v(xone_d.detect)

* sweep in frequency
ac dec 40 1e3 10e9
foreach name full one big
  let gd = i(v{$name}dp) - i(v{$name}dn)
  let gc = (i(v{$name}cp) + i(v{$name}cn)) / 2
  let go = -(i(v{$name}op) - i(v{$name}on))
  let phd = 180 / pi * cph(gd)
  let gdm = mag(gd)
  let gcm = mag(gc)
  let gor = real(go)
  meas ac {$name}_g find gdm at=1e6
  meas ac {$name}_ph40 find phd at=40e6
  meas ac {$name}_ph80 find phd at=80e6
  meas ac {$name}_f45 when phd=-45
  meas ac {$name}_gcm find gcm at=1e6
  meas ac {$name}_gcm40 find gcm at=40e6
  meas ac {$name}_gout find gor at=1e3
  let {$name}_ratio = {$name}_gout / {$name}_g
  let {$name}_cmr = {$name}_gcm / {$name}_g
  let {$name}_fpole = 40e6 / tan(-{$name}_ph40 * pi / 180)
  let {$name}_fpole80 = 80e6 / tan(-{$name}_ph80 * pi / 180)
  print {$name}_ratio {$name}_cmr {$name}_fpole {$name}_fpole80
end
.endc
.end
