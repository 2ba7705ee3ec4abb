Bias start-up from a 100 ns and a 1 ms supply ramp
.include $ROOT/cells/bias.spice
.param ramp=100n

* supply ramp from zero
Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xbias vcm vcas vbp vdd 0 bias

.control
* made before the first analysis, so that they outlive each analysis's plot
let settle_fast = 0
let settle_slow = 0
let stage_reference = 0

* live reference from the operating point
op
let m1_op_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let vcm_op = v(vcm)
let stage_reference = v(xbias.vbn)
let vbn_op = stage_reference
print vcm_op m1_op_ua vbn_op

* ramp in 100 ns from a discharged state, then 3 us
* the bias currents are read as the voltages on the beta-multiplier and stage reference resistors
* The stage reference is held to its operating point, since a loop stuck at zero current would
* otherwise count as settled at its own final value.
save v(vdd) v(vcm) v(xbias.src) v(xbias.vbn) i(vsupply)
tran 1n 3.1u 0 2n uic
let ramp_end = 100n
let src = v(xbias.src)
let last = length(src) - 1
let src_final = src[last]
let vbn = v(xbias.vbn)
let vbn_final = vbn[last]
let vcm_final = v(vcm)[last]
let idd_final_ua = -i(vsupply)[last] * 1e6
let outside = (abs(src - src_final) gt 0.1 * src_final) or (abs(vbn - stage_reference) gt 0.1 * stage_reference) or (v(vcm) lt 0.5) or (v(vcm) gt v(vdd) - 0.4)
let t_last = vecmax(outside * time)
echo "fast ramp: vcm $&vcm_final V, resistor $&src_final V, stage reference $&vbn_final V, supply $&idd_final_ua uA, last outside $&t_last s"
let settle_fast = 99
if outside[last] = 0
  let settle_fast = max(t_last - ramp_end, 0) * 1e6
end

* ramp in 1 ms, then 20 us
alterparam ramp=1m
reset
save v(vdd) v(vcm) v(xbias.src) v(xbias.vbn) i(vsupply)
tran 100n 1.02m 0 200n uic
let ramp_end = 1m
let src = v(xbias.src)
let last = length(src) - 1
let src_final = src[last]
let vbn = v(xbias.vbn)
let vbn_final = vbn[last]
let vcm_final = v(vcm)[last]
let idd_final_ua = -i(vsupply)[last] * 1e6
let outside = (abs(src - src_final) gt 0.1 * src_final) or (abs(vbn - stage_reference) gt 0.1 * stage_reference) or (v(vcm) lt 0.5) or (v(vcm) gt v(vdd) - 0.4)
let t_last = vecmax(outside * time)
echo "slow ramp: vcm $&vcm_final V, resistor $&src_final V, stage reference $&vbn_final V, supply $&idd_final_ua uA, last outside $&t_last s"
let settle_slow = 99
if outside[last] = 0
  let settle_slow = max(t_last - ramp_end, 0) * 1e6
end

* settle time after each ramp's end, 99 when a run ends unsettled
let settle_fast_us = settle_fast
let settle_slow_us = settle_slow
let settle_us = max(settle_fast, settle_slow)
print settle_fast_us settle_slow_us settle_us
.endc
.end
