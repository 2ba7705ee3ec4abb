Capacitor bank transmission-gate and switch zeros
.include $ROOT/cells/capbank.spice

* supply and code 7
Vsupply vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vmode mode 0 0

* node drive
Vp p 0 dc 0.95 ac 1
Vn n 0 dc 0.95 ac 1
Vq q 0 0.76
Xbank p n q 0 t0 t1 t2 mode vdd 0 capbank

.control
* loop state before the first analysis, so that it outlives each analysis's plot
let worst = 1e3
let worst_switch = 1e3
let k = 1
echo "zero of each unit, f / Im(v(node)/v(unit)) at 40 MHz"
foreach bias 0.825 0.90 0.95 1.00 1.075

  * node bias, common-mode range and signal peaks
  alter vp dc = $bias
  alter vn dc = $bias
  ac lin 1 40e6 40e6
  let k = 1
  while k < 8
    let zerop = 40e6 / imag(v(p) / v(xbank.up$&k)) / 1e9
    let zeron = 40e6 / imag(v(n) / v(xbank.un$&k)) / 1e9
    echo "unit $&k bias $bias zero_ghz $&zerop side_n_ghz $&zeron"
    if $bias > 0.85
      if $bias < 1.05
        if zerop < worst
          let worst = zerop
        end
      end
    end
    let k = k + 1
  end
  let zerop = 40e6 / imag(v(p) / v(xbank.up0)) / 1e9
  echo "share bias $bias zero_ghz $&zerop"
end
echo "worst zero over 0.90 to 1.00 V"
let worst_zero_ghz = worst
print worst_zero_ghz

* bottom-plate switches, with q at 0.76 V, its level in the filter at ss_cold, where Vgs is
* least: the zero is read as f |Im(v(node)/v(w))|, since v(node)/v(w) = 1 + 1/(j w R C)
op
let supply = v(vdd)
alter vmode dc = $&supply
alter vp dc = 0.95
alter vn dc = 0.95
ac lin 1 40e6 40e6
let k = 1
while k < 8
  let zerop = 40e6 * abs(imag(v(p) / v(xbank.wp$&k))) / 1e9
  echo "switch $&k zero_ghz $&zerop"
  if zerop < worst_switch
    let worst_switch = zerop
  end
  let k = k + 1
end
let worst_switch_zero_ghz = worst_switch
print worst_switch_zero_ghz
.endc
.end
