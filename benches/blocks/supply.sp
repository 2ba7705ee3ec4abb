* Supply rejection of the filter at the trimmed code

.include $ROOT/benches/filter.inc
Vdd vsupply 0 {vdd}
Vripple vdd vsupply dc 0 ac 0
Vsp a vcm dc 0 ac 0.5
Vsn b vcm dc 0 ac 0.5 180

.include $ROOT/benches/trim.inc

.control
let code = best
print code

* silence the source, then ripple the supply
alter vsp acmag = 0
alter vsn acmag = 0
alter vripple acmag = 1

* Figures are the gain from the 1 V ripple to the output in dB, so that a more negative figure is
* a better rejection. Each frequency has a run of one point, which leaves no measure to fail.
foreach frequency 1 10
  ac lin 1 {$frequency}meg {$frequency}meg
  let psr_diff_{$frequency}mhz_db = db(v(outp) - v(outn))
  let psr_cm_{$frequency}mhz_db = db((v(outp) + v(outn)) / 2)
  let psr_vcm_{$frequency}mhz_db = db(v(vcm))
  let psr_cm_vcm_{$frequency}mhz_db = db((v(outp) + v(outn)) / 2 - v(vcm))
  print psr_diff_{$frequency}mhz_db psr_cm_{$frequency}mhz_db psr_vcm_{$frequency}mhz_db psr_cm_vcm_{$frequency}mhz_db
end
.endc
.end
