Bias start-up from a 100 ns supply ramp
.include $ROOT/cells/bias.spice

* supply ramp from zero
Vsupply vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Xbias vcm vdd 0 bias

.control
* live reference from the operating point
op
let m1_op = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
echo "operating point: vcm = $&v(vcm) V, M1 = $&m1_op A"

* ramp from a discharged state
save v(vdd) v(vcm) @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] i(vsupply)
tran 1n 3.1u 0 2n uic
let ramp_end = 100n

* last sample outside the settled window
let m1 = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let last = length(m1) - 1
let m1_final = m1[last]
let vcm_final = v(vcm)[last]
let idd_final = -i(vsupply)[last]
let outside = (abs(m1 - m1_final) gt 0.1 * m1_final) or (v(vcm) lt 0.5) or (v(vcm) gt v(vdd) - 0.4)
let t_last = vecmax(outside * time)
echo "end of run: vcm = $&vcm_final V, M1 = $&m1_final A, supply = $&idd_final A"
echo "last time outside the window: $&t_last s"

* settle time after the ramp end
if outside[last] > 0
  echo "settle_us = 99 (unsettled at the end of the run)"
else
  let settle_us = max(t_last - ramp_end, 0) * 1e6
  echo "settle_us = $&settle_us"
end
.endc
.end
