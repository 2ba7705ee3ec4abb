* Trim search: the code whose -3 dB frequency is nearest the mode's target

.control
* the hd bench's tone is at a quarter of the target, and its amplitude is set from the gain there
let tone = trim_target / 4
let corners = 0 * vector(8)
let gains = 0 * vector(8)
let bit0 = 0
let bit1 = 0
let bit2 = 0
foreach c 0 1 2 3 4 5 6 7
  * Set the trim pins with alter, since a reset parses the whole netlist again.
  let bit0 = $c - 2 * floor($c / 2)
  let bit1 = floor($c / 2) - 2 * floor($c / 4)
  let bit2 = floor($c / 4)
  alter @et0[gain] = bit0
  alter @et1[gain] = bit1
  alter @et2[gain] = bit2
  ac dec 50 1meg 600meg
  let h = mag(v(outp) - v(outn))
  let relative = h / h[0]
  meas ac f3 when relative = 0.7071068 fall = 1
  meas ac g10 find h at = $&tone
  let corners[$c] = f3
  let gains[$c] = g10
  * drop the AC plot once read: eight of them held every vector of the extracted cells, about a
  * gigabyte; the search's own vectors live in the constants plot, which stays
  destroy all
end

* pick the nearest code, the lower one on a tie
let best = 0
let besterror = 1e12
foreach c 0 1 2 3 4 5 6 7
  if abs(corners[$c] - trim_target) < besterror
    let besterror = abs(corners[$c] - trim_target)
    let best = $c
  end
end
let bestgain = gains[best]
echo "trim: code $&best"
echo $&trim_target > target.txt

* set the best code on the trim pins
let bit0 = best - 2 * floor(best / 2)
let bit1 = floor(best / 2) - 2 * floor(best / 4)
let bit2 = floor(best / 4)
alter @et0[gain] = bit0
alter @et1[gain] = bit1
alter @et2[gain] = bit2
.endc
