Capacitor bank capacitance per code in both modes
.include $ROOT/cells/capbank.spice
* untrimmed is the bank generator's --untrimmed and ratio its --q, so that each node steps by ratio
.param untrimmed=0.709p bias=0.95
.csparam ratio=1.095

* supply and trim code
Vsupply vdd 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vmode mode 0 0

* node drive with the untrimmed part of each node
Vp p 0 dc {bias} ac 1
Vn n 0 dc {bias} ac 1
Cup p 0 {untrimmed}
Cun n 0 {untrimmed}
Vprobep p bankp 0
Vproben n bankn 0
* q and m carry only common mode, so they are AC grounds here
* q at 0.72 V, its level in the filter at tt
Vq q 0 0.72
Xbank bankp bankn q 0 t0 t1 t2 mode vdd 0 capbank

.control
* loop state before the first analysis, so that it outlives each analysis's plot
let supply = 0
let w = 2*pi*40e6
let code = 0
let previous = 0
let worst = 0
let base = 0
let offstate = 0
let step = 0
let error = 0
let idd = 0
let lines = 0
let k = 1
let expected = 0
let decode_errors = 0
let idd_max = 0
let node_code0 = 0
let node_code7 = 0
let level = 0
let modeon = 0
op
let supply = v(vdd)
echo "capacitance per side at 40 MHz, node at 0.95 V, in fF"
foreach mode 0 1
 let modeon = $mode
 let level = modeon * supply
 alter vmode dc = $&level
 let code = 0
 while code < 8

  * set the code
  let level0 = (code - 2*floor(code/2)) * supply
  let level1 = (floor(code/2) - 2*floor(code/4)) * supply
  let level2 = floor(code/4) * supply
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2

  * decoder lines of this mode and static current
  op
  let idd = -i(vsupply) * 1e9
  let lines = 0
  let k = 1
  while k < 8
    if modeon = 0
      let lines = lines * 10 + (v(xbank.a$&k) gt supply/2) + 2 * (v(xbank.b$&k) gt supply/2)
    else
      let lines = lines * 10 + (v(xbank.b$&k) gt supply/2) + 2 * (v(xbank.a$&k) gt supply/2)
    end
    let k = k + 1
  end
  let expected = 0
  let k = 1
  while k < 8
    let expected = expected * 10 + (k le code)
    let k = k + 1
  end
  if lines ne expected
    let decode_errors = decode_errors + 1
  end
  if idd gt idd_max
    let idd_max = idd
  end

  * capacitance of each side
  ac lin 1 40e6 40e6
  let bankp = imag(i(vprobep)) / w * 1e15
  let bankn = imag(i(vproben)) / w * 1e15
  let nodep = -imag(i(vp)) / w * 1e15
  if modeon = 0
    if code = 0
      let node_code0 = nodep
    end
    if code = 7
      let node_code7 = nodep
    end
  end
  if code = 0
    let base = @c.xbank.xcp0.c1[capacitance] * 1e15
    let offstate = bankp - base
    let step = 0
  else
    let step = nodep / previous
  end
  let error = (step/ratio - 1) * 100
  if modeon = 0
    if code > 0
      if abs(error) > worst
        let worst = abs(error)
      end
    end
  end
  echo "mode $mode code $&code bank_ff $&bankp side_n_ff $&bankn node_ff $&nodep step $&step error_pct $&error lines $&lines idd_na $&idd"
  let previous = nodep
  let code = code + 1
 end
end
* the last base and off state read are those of mode 1
let base_mim_ff = base
let offstate_ff = offstate
let worst_step_error_pct = worst
let range_ratio = node_code7 / node_code0
let idd_max_na = idd_max
print base_mim_ff offstate_ff worst_step_error_pct range_ratio decode_errors idd_max_na
.endc
.end
