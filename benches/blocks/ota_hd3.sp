* OTA third harmonic with held outputs
.include $ROOT/cells/ota_cmff.spice

vdd vdd 0 {vdd}
vcm vcm 0 dc 0.96
vrep rep 0 dc 0.96
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 150 mV peak differential at 10 MHz
vsigp inp vcm dc 0 sin(0 0.075 10e6)
vsign inn vcm dc 0 sin(0 -0.075 10e6)
xdut inp inn outp outn vdd 0 ota_cmff size=1
voutp outp vcm dc 0
voutn outn vcm dc 0

* differential output current as a voltage, 1 V per mA
bdiff diff 0 v = 1e3 * (i(voutp) - i(voutn))

.control
set noaskquit
save rep @m.xrep.msky130_fd_pr__nfet_01v8[gm]

* find the input common mode
dc vrep 0.7 1.3 0.0005
let gmrep = @m.xrep.msky130_fd_pr__nfet_01v8[gm]
meas dc vin_cm find v(rep) when gmrep=302e-6
set vin = $&vin_cm
alter vcm dc = $vin
alter vrep dc = $vin

* run five periods and take the last
save v(diff)
tran 0.1n 500n 100n 0.1n
fourier 10e6 v(diff)

* harmonic magnitudes are row 1 of the table that fourier leaves
let fundamental_ma = fourier11[1][1]
let hd3_dbc = 20 * log10(fourier11[1][3] / fourier11[1][1])
print fundamental_ma hd3_dbc
.endc
.end
