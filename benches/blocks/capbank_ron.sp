Capacitor bank transmission-gate zeros
.include $ROOT/cells/capbank.spice

* supply and code 7
Vsupply vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}

* node drive
Vp p 0 dc 0.95 ac 1
Vn n 0 dc 0.95 ac 1
Xbank p n 0 0 t0 t1 t2 vdd 0 capbank

.control
* loop state before the first analysis, so that it outlives each analysis's plot
let worst = 1e3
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
end
echo "worst zero over 0.90 to 1.00 V"
let worst_zero_ghz = worst
print worst_zero_ghz
.endc
.end
