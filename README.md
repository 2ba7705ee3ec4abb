# Bessel-Thomson OTA-C lowpass, 40 MHz, SKY130

Hard IP for the read channel ahead of an ADC: a fourth-order linear-phase Bessel-Thomson lowpass
with a 40 MHz cutoff, built from fully balanced pseudo-differential OTAs whose extra branches form
an inherent common-mode detector, so that one mechanism gives both common-mode feedforward (CMFF)
and common-mode feedback (CMFB). It takes a differential input from a 100 ohm source, drives
300 fF per output side, runs from one 1.62 to 1.98 V supply at -40 to 85 C, and is tuned by a
static 3-bit capacitor trim code. A static mode pin selects a second, faster cutoff, f2 = 70 MHz,
with the same trim pins. The circuits are hand-written SPICE on the SKY130 kit's devices.

This release has its node cell drawn in Magic from the kit's device generators and extracted:
all four node cells of the filter simulate the extracted netlist, while the common-mode stages,
the CMFF-only OTAs, the terminations and the bias stay schematic. Each node has a linear
common-mode admittance: the capacitor bank's plates return to a point q that a small stage
drives against the node's sensed common mode. With it the filter meets every row of the
specification at all five corners in mode 0, the HD2 and HD3 rows over the 16 fixed-seed mismatch
samples as well, and the stretch row of HD3 too. At the crossings of the specification's ranges
a third configuration holds the rows that a crossing binds. HD3 where low supply meets the
highest bias current is met with fast transistors and missed with slow ones (-34.8 dBc, listed).
The common-mode margin at fast, cold, high supply with high R and C is met. The group delay
misses at three crossings (up to 7.82%, listed) and at fast transistors, 1.62 V and 27 C (6.01%,
listed), since the OTAs' gm follows the supply and the resistor terminations do not. At fast
transistors, 85 C and high R and C one code moves the cutoff 12.9%, more than the window's 12.8%,
and at 1.97 V no code trims inside it (37.597 MHz at code 3, listed). The supply term moves the cutoff about 7% from 1.62 to 1.98 V at a fixed code, so the trim code is chosen
again when the supply or the temperature has moved (the 27 C figures here from the ac bench with
`--at vdd`, 2026-12-26 20:46 to 20:52 UTC, node cells extracted, other blocks schematic). In mode 1
the project's rows of cutoff, HD3, common-mode phase margin, noise, supply current and mode
change are met at the five corners (at tt, 1.62 V and 27 C no code trims it inside f2 +-6%,
listed), and its group delay and its HD2 over the samples at ss_cold are not (see
Results). A Python model, with parameters
from block runs at the same corner, agrees with the transistors' HD3 at tt within the
specification's 3 dB and runs the long records that CI cannot. The datasheet is
`doc/datasheet.rst`. What is not met or not built yet is listed in `signoff/pending`, which CI
prints.

The filter has no synthesised logic: the trim code and the mode are static pins, decoded by each
capacitor bank's own transistor gates, so there is no logic testbench, logic flow or logic fault.

## Block diagram

```
                 bessel_lpf (cells/bessel_lpf.spice)
   inp,inn  ->  g_in -> [ node 1 ] <-> [ node 2 ] <-> [ node 3 ] <-> [ node 4 ] -> outp,outn
  (100 ohm)             R11          g_12 / g_21    g_23 / g_32    g_34 / g_43    R44   300 fF
                          |              |              |              |              per side
                      ota_node       ota_node       ota_node       ota_node
                                                                           
   ota_node (cells/ota_node.spice) = ota_full reading the node, with its CMFB outputs on the
                                     node, + capbank (trimmed MIM pair, code t2 t1 t0, mode);
                                     the drawn cell (layout/ota_node.tcl), extracted in the filter
   cmamp    (cells/cmamp.spice)    = one a node: senses the node's common mode at m and drives
                                     the bank's return q, a linear common-mode admittance
   ota_full (cells/ota_full.spice) = NMOS drivers, PMOS mirrors, detector branch -> CMFF sinks,
                                     detector copy against a reference at vcm, integrated on
                                     cmc -> CMFB sources against fixed sinks
   ota_cmff (cells/ota_cmff.spice) = the same without the reference and CMFB outputs, width `size`;
                                     the input OTA g_in has longer drivers and wider PMOS
   capbank  (cells/capbank.spice)  = base MIM + seven geometric MIM units behind low-threshold
                                     transmission gates (mode 0), a mode-0 share of the base
                                     behind its own gate, seven mode-1 units behind NMOS
                                     bottom-plate switches; 3-bit code decoded to a thermometer
                                     and gated by the mode; bottom plates return to q, a 150 fF
                                     sensing pair to m
   bias     (cells/bias.spice)     = beta-multiplier on res_high_po, start-up leg, driver replica
                                     whose gate is vcm; a Vgs/R reference with its own start-up
                                     leg for the cmamp stages, their cascode and load bias
   R11, R44                        = res_high_po between the two sides of nodes 1 and 4: the
                                     terminations g_11 and g_44 of the ladder; R11 is split in
                                     two halves whose midpoint a 10 pF MIM holds at AC, for
                                     common-mode conductance at node 1
```

Every node has the same capacitance, 2.03 pF per side at code 3 in mode 0 and 1.35 pF in mode 1
on the extracted cell (`benches/blocks/node_cap.sp` at tt, 2026-12-26 00:17 UTC), of which 0.71 pF is untrimmed (the node cell's extracted wiring,
the readers' gates, the writers' drains, the load at node 4) and equalised with MIM top-ups at
nodes 1 to 3. The couplings follow the element values of the equally
terminated ladder. The full OTA of each node is 1.35 unit OTAs (409 uS at tt); the unit's gm
follows the bias block's poly resistor, and so do the two terminations.

## Results

The figures are from the run `signoff run signoff/bessel.toml` of this release, signoff-bessel-1714
(on this release's tree, 2026-12-26 17:14 UTC), with the four node cells extracted (capacitance only, Magic) and the rest
schematic (kit transistors with junction areas and estimated wire loads for the routing between
the cells), at the best trim code of each corner in each mode. signoff prints them as "on the
schematic", because the common-mode stages, the CMFF OTAs and the bias have no layout. The column
"previous release" is the sign-off run of the release before this one (signoff-bessel-1406, in
`.ci/run` on a clean clone), with its node cells extracted as well. Corners: tt 1.8 V 27 C; ss_cold 1.62 V -40 C, high R and C;
ss_hot 1.62 V 85 C, high R and C; ff_cold 1.98 V -40 C, low R and C; ff_hot 1.98 V 85 C, low R
and C. The mode-1 rows are the project's own: the specification's rows with f2 = 70 MHz in place
of 40 MHz (tone at f2 / 4 = 17.5 MHz, noise to 2.5 f2 against 450 x sqrt(f2 / 40 MHz)).

| row | limit | tt | worst corner, mode 0 | previous release, worst | mode 0 | mode 1: limit, worst | mode 1 |
|---|---|---|---|---|---|---|---|
| -3 dB frequency after trim | 37.6 to 42.4 MHz | 39.04 MHz (code 4) | 38.36 MHz at ss_cold (code 2), 39.90 at ff_cold (code 7) | 38.36 to 39.90 MHz | met | 65.8 to 74.2 MHz: 66.84 at tt (code 4) to 71.39 at ff_hot (code 6) | met |
| group delay deviation, 1 MHz to the cutoff | at most 6 % | 0.70 % | 3.90 % at ss_cold | 3.70 % (read at the sweep's midpoints only) | met | at most 6 %: 12.7 % at ff_hot, 10.9 % at ss_hot, 7.5 % at tt | missed, pending |
| HD3, tone at a quarter of the cutoff, 300 mVpp out | at most -40 dBc | -51.2 dBc | -46.6 dBc at ss_hot | -46.6 dBc | met | at most -40 dBc: -41.7 dBc at ss_cold | met |
| HD3 stretch | at most -45 dBc | -51.2 dBc | -46.6 dBc at ss_hot | -46.6 dBc | stretch, met | no row | |
| HD2, worst of 16 mismatch samples | at most -45 dBc | -55.2 dBc | -46.2 dBc at ss_cold (sample 10) | -45.8 dBc | met | at most -45 dBc at ss_cold and ff_cold: -42.4 dBc at ss_cold (sample 10) | missed, pending |
| HD3, worst of 16 mismatch samples (project row) | at most -40 dBc | -48.3 dBc | -41.7 dBc at ss_cold (sample 12) | -40.7 dBc | met | no row | |
| output DC common mode from vcm, worst of 16 (project row) | at most 30 mV | 11.9 mV | 15.4 mV at ss_cold (sample 9) | 15.4 mV | met | no row | |
| common-mode phase margin, worst loop, trimmed code | at least 50 deg | 59.1 deg | 54.0 deg at ff_cold | 51.5 deg | met | at least 50 deg: 57.9 deg at ff_cold | met |
| output noise, 1 kHz to 2.5 times the cutoff | at most 450 uVrms | 409.7 (27 C), 441.9 (85 C) | tt only | 409.7, 441.9 | met | at most 595.3 uVrms: 533.6 (27 C), 589.2 (85 C) | met |
| supply current | at most 6 mA | 5.87 mA | tt only | 5.87 mA | met | at most 6 mA: 5.87 mA | met |
| start-up settle | at most 1 us | 0.51 us | 0.63 us at ss_hot | 0.63 us | met | no row | |
| function: 160 MHz against 10 MHz | at most -30 dB | -39.2 dB | -37.1 dB at ss_cold | -37.1 dB | met | no row | |
| model HD3 against transistors (model) | within 3 dB | 1.29 dB (-49.95 against -51.24 dBc) | tt only | 1.15 dB | met | 3 dB, stretch: 2.08 dB (-47.98 against -45.90 dBc) | stretch, met |
| dynamic range at 1% THD (model, stretch) | at least 48 dB | 53.3 dB | tt only | 53.3 dB | stretch, met | no row | |
| mode change: output common mode back within 30 mV of vcm, both edges, tone running (project row) | at most 1 us | 0.010 us | 0.012 us at ff_hot | 0.012 us | met | the row changes the mode | met |
| HD3 at ff, 1.62 V, 85 C, low R and C (`signoff/crossings.toml`) | at most -40 dBc | | -41.4 dBc | -41.5 dBc | met | at most -40 dBc: -40.2 dBc | met |
| HD3 at ss, 1.62 V, 85 C, low R and C (`signoff/crossings.toml`) | at most -40 dBc | | -34.8 dBc | -34.7 dBc | missed, pending | at most -40 dBc: -34.5 dBc | missed, pending |
| group delay at ss, 1.98 V, -40 C, high R and C (`signoff/crossings.toml`) | at most 6 % | | 6.04 % (code 3) | no row | missed, pending | no row | |
| group delay at ff, 1.98 V, -40 C, high R and C (`signoff/crossings.toml`) | at most 6 % | | 7.82 % (code 3) | no row | missed, pending | no row | |
| group delay at ff, 1.62 V, 85 C, low R and C (`signoff/crossings.toml`) | at most 6 % | | 6.79 % (code 5) | no row | missed, pending | no row | |
| common-mode phase margin at ff, 1.98 V, -40 C, high R and C (`signoff/crossings.toml`) | at least 50 deg | | 52.0 deg | no row (48.9 deg, same bench) | met | no row | |
| -3 dB frequency after trim at ff, 85 C, high R and C, 1.98 and 1.97 V (`signoff/crossings.toml`) | 37.6 to 42.4 MHz | | 37.597 MHz at 1.97 V (code 3; 37.64 MHz at 1.98 V) | no row | missed, pending | no row | |

The crossing rows are from `signoff run signoff/crossings.toml` on this release's tree (2026-12-27
04:55 UTC, SIGNOFF OPEN, 5 of 11 rows met, the six misses listed); their previous figures are from the same configuration in the previous release's CI
run, and the margin's from the cmloop bench at that crossing on the previous circuit (`make
crossings`, 2026-12-26 16:28 UTC). Worst of 16 per corner for the two mismatch rows of mode 0: HD2
-55.2 (tt), -46.2 (ss_cold), -54.7 (ss_hot), -52.3 (ff_cold), -61.4 dBc (ff_hot); HD3 -48.3,
-41.7, -45.2, -48.1 and -51.4 dBc. HD2 at ss_cold keeps 1.2 dB, HD3 over the samples 1.7 dB;
another 16 seeds at ss_cold (`--seed 2`, hd bench, 2026-12-27 04:10 UTC) give HD2 -43.6 dBc, one
sample above the limit, so the 1.2 dB belong to the 16 fixed dies. The common-mode phase margin is the worst of every
loop at every node, the detector's integrating loop and the common-mode stage's loop. The inner
nodes' DC common mode stays within 25.8 mV of vcm over the samples (ss_cold), against a plan target of 20 mV
that is no row. The untrimmed -3 dB frequency (code 3) spans 31.0 MHz (ss_hot) to 64.5 MHz
(ff_cold) in mode 0 and 50.2 to 140.0 MHz in mode 1, same run. The noise at 85 C keeps 1.8% in
mode 0 and 1.0% in mode 1, and the supply current at tt 2.2%. The mode-1 trim map is wider than mode 0's, since near 70 MHz the
cutoff goes as C^-1.6 from the OTAs' excess phase: one code moves it by 15 to 21%, and ff_cold
takes the end code 7 at 67.7 MHz without the half step to spare that the design asked for
(listed in `signoff/pending`). In the same run the bias without its start-up leg fails startup,
the CMFF OTA's detector at the drivers' width fails the model's row (17.3 dB) and the nominal HD3
row (-10.9 dBc at ss_cold), and the base share gate's NMOS on the mode line in place of mode_b
fails the mode-1 cutoff (39.06 MHz at ss_hot). The design notes give the analysis of the second cutoff
and its attempts (Second cutoff), and the attempts that led to the common-mode stages
(Common-mode admittance at every node).

### Drawn node cell

![node cell layout](doc/ota_node_layout.png)

The node cell (`ota_node`: the full OTA over its trimmed capacitor pair) is 79.4 by 150.9 um, 11,980
um2, with the bank of both modes below and the OTA above; the bank returns every bottom plate to a
metal4 q strap, directly, through the mode-0 share's transmission gate or through a mode-1 unit's
bottom-plate switch, and its sensing pair sits inside the bases with m on the centre line. Its
drivers and detector, each side's PMOS load and mirror, and the feedback and CMFF devices are
interdigitated in common-centroid rows between dummies, and the two sides are mirror images.
`signoff run signoff/ota_node.toml` of this release (2026-12-26 17:15 UTC) gives zero DRC errors in
the kit's KLayout deck and Magic's rules, an LVS match (205 devices, 16 ports), and the node cell's
own common-mode phase margin, 53.4 deg worst (ff_cold) against 50 deg, every loop of each node cell
with its common-mode stage, the node cell extracted and its neighbours schematic CMFF OTAs, mode 0.
The planted layout fault, two driver fingers wired to the other side's input, fails its LVS, as it
must (same run). The picture is drawn by `scripts/layout_png.py` (`make doc/ota_node_layout.png`)
from the GDS that `make layout` writes.

### Python model

The model (`model/`, numpy) is the `model` bench of `signoff/bessel.toml`, a command bench that
lists its blocks in `cell`. At its corner it runs the hd bench's deck itself for the transistor
reference, then block runs through signoff's header and netlist: every CMFF OTA of the ladder at
its own size and finger sizes, and the drawn node cell (gm and excess phase, the driver's mobility
term and Vov, the CMFF residue of the square-law current from tone transients, the output copies'
drain modulation from a DC surface, output noise), each node's admittance and closed-loop common-mode impedance, each node's
common-mode loop gain from the nodeloop deck, and the terminations. It applies the short-channel HD3
(eq. 13), the CMFB deterioration with A at 2f (eq. 22 to 24), the mixing of node common mode into
the readers, both mismatch paths of HD2 (eq. 4 and 8), excess phase (eq. 26) and noise (eq. 27 and
28) to a nodal state-space ladder. At tt its HD3 is -49.95 dBc against -51.24 dBc on the transistors
(1.29 dB, limit 3 dB), its noise 402.3 uVrms against the noise bench's 409.7, and its dynamic range
at 1% THD 53.3 dB (stretch row, at least 48), all from the sign-off run of this release. It runs
mode 1 as well, from the same decks with the mode set: at tt its HD3 there is -47.98 dBc against
-45.90 dBc on the transistors (2.08 dB, a stretch row of the project with the same 3 dB). It reads
the common-mode stages in place, from the ladder's common-mode impedances with them and without
them. At ss_cold, where no row judges it, it is 9.7 dB optimistic, where its three parts partly
cancel (model bench at ss_cold, `make sweeps` of an earlier release, not run again since). `tests/test_model.py` checks it on
known answers: the ideal ladder's characteristic polynomial is the fourth-order Bessel polynomial, a
known cubic and the mobility law give their known HD3, and a missing, garbled or incomplete
parameter file fails.

The second planted circuit fault, the CMFF OTA's detector pair drawn at the drivers' width
(`tests/faults/detector_at_driver_width.patch`), fails the model's row (model and transistors
17.3 dB apart at tt) and the nominal HD3 row (-10.9 dBc at ss_cold), and the planted mode fault, the base share gates' NMOS gate via on the mode line in place of
mode_b (`tests/faults/mode_gate_polarity.patch`), fails the mode-1 cutoff row (39.1 MHz at
ss_hot, 2 of 5 corners outside), whole sign-off run of this release.

`doc/design_notes.rst` gives each design and layout failure with its cause and fix, the changes
from the plan, the attempts on HD2 with their figures, the common-mode admittance loop that met
it with its own attempts, the rows before and after extraction, and the crossings table; `doc/design_review.rst` maps each
review finding to the bench that covers it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), and
Magic, netgen and KLayout, which it runs on the layout. There are three configurations:

| configuration | kind | what it judges |
|---|---|---|
| `signoff/bessel.toml` | models | every row of the specification, on the whole filter with the extracted node cells, at the five corners and over the fixed-seed mismatch samples, against `signoff/bessel.limits.toml` |
| `signoff/crossings.toml` | models | the rows that a crossing of the specification's ranges binds, each at its own crossings: HD3 in both modes at ff and at ss, 1.62 V, 85 C, with low R and C, the group delay at ss and ff, 1.98 V, -40 C, with high R and C, and at ff, 1.62 V, 85 C, with low R and C, the common-mode margin at ff, 1.98 V, -40 C, with high R and C, and the trimmed -3 dB frequency at ff, 85 C, with high R and C, at 1.98 and 1.97 V; it includes no locked limits file, so its rows carry the specification's limits themselves |
| `signoff/ota_node.toml` | analog | the drawn node cell: DRC, LVS and extraction, and its own common-mode loop (`benches/nodeloop.sp`), against `signoff/ota_node.limits.toml` |

The last line of each run is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, `signoff/pending`. This release's
verdicts are SIGNOFF OPEN for the filter, whose two missed rows are mode 1's (group delay and
HD2 over the samples at ss_cold), SIGNOFF OPEN for the crossings, whose missed rows are HD3 at ss,
1.62 V, 85 C with low R and C in both modes, the group delay at three crossings and the -3 dB
frequency at ff, 1.97 V, 85 C with high R and C, and SIGNOFF
PASS for the node cell. The missed rows stand in the pending list with their figures. Every row
of the specification is met at the five corners in mode 0. The pending list also holds the
project's own items: a block that misses a condition of the crossings table where no row is
missed, mode 1's trim map, whose end code leaves ff_cold less than half a step to spare, and a
listed miss among the unit tests. CI (`.ci/run`) prints the time that each part takes: the
install, the bank generator, pytest, each `signoff run`, and within it signoff's own time for
each check. The previous release's CI, on a clean clone with an empty HOME and 8 cores, took
3,552 s. On this release's tree the filter's run signoff-bessel-1714 spent 2,841 s on its rows
and 775 s on its planted faults, the crossings' run 150 s, with the ac bench at three crossings
and the cmloop bench at one beside its hd runs (165 s on its rows here, 2026-12-27 04:55 UTC, with
the ac bench at five), and the node cell's run 341 s, beside the
filter's. Most of it is the hd bench's 122 transient
runs of the filter: in mode 0 the nominal die and 16 samples at five corners, in mode 1 the
nominal die at five corners and 16 samples at two. Each now runs a 0.4 us transient before its
measured one, to set the output level, which cost about a quarter more time per run.

## Use

Set-up needs Python 3 with numpy and pytest, ngspice, Magic, netgen, KLayout, `signoff`, and the
SKY130 kit under `PDK_ROOT`. Two commands do everything from a clean clone:

    make tt      # the main job: the whole filter at the typical corner (two tones from power-up)
    make test    # the unit tests, then the whole sign-off run

Both first run `make layout`, which draws the node cell with Magic into `build/layout/` (the
GDS is never committed). `make tt` installs the Python packages if they are missing and runs the
lowpass bench at tt; `make test` runs `pytest` on `tests/` and `signoff run` whole on the three
configurations. `.ci/run` does the same in CI, after installing what it uses and checking that the capacitor bank's generated
netlist is current.

The block benches are `[[bench]]` entries of `signoff/bessel.toml` with no row, so they get the
same models, corner and cells as the sign-off benches. `signoff run` leaves them out (its spec
check notes them as not run), so they add nothing to its time; all ten at the five corners take
about 50 s of CPU with `signoff sim`. You run them with `signoff sim`:

    make blocks                                       # every block bench at tt, in build/blocks
    signoff sim signoff/bessel.toml ota_op --corner ss_hot --out build/ota_op
    make crossings JOBS=6                             # outside CI, about 14 minutes with six cores

A block bench reads device quantities (`@m...[gm]`) of the schematic. If a block that it
instantiates gets a layout, add `--schematic`. `make crossings` runs `scripts/crossings.py`, which
simulates each block's shortest bench, the bias start-up, the filter's ac bench and its
common-mode loops at the crossing corners of `signoff/crossings.toml`, and rewrites the crossings table in `doc/design_notes.rst`,
failures included. Run it again after a change to the cells. `JOBS=N` sets the cores that each
`signoff sim` uses (2 by default).

The model runs inside the sign-off run as the `model` bench. On its own:

    signoff sim signoff/bessel.toml model --corner tt --out build/model   # about 5 minutes, both modes
    python3 -m model.bench --parameters build/model/spec/model/tt/params.json
    make sweeps JOBS=3   # the model bench at five corners, then the long records

`make sweeps` writes its records and checks (met or missed) into `build/sweeps/records/`, and the
datasheet's model plot and table into `doc/datasheet/`. It needs matplotlib, which it installs.

The datasheet, `doc/datasheet.rst`, includes plots and tables that `make plots` draws from a
whole sign-off run (`RUN=build/signoff/bessel` by default, `RUN_LABEL` names it in the output)
with matplotlib, which the target installs and CI does not need. The committed ones are from the
run signoff-bessel-1714 of this release. `tests/test_datasheet.py` tests the table's reading of
`values.csv` and the limits.

## Layout of the project

- `cells/` the blocks, one a file; `cells/capbank.spice` is generated by `scripts/capbank.py`
  (`make cells/capbank.spice`), which calibrates the units with ngspice runs; its header names
  the generator and its arguments.
- `benches/` the filter benches (ac, hd, cmloop, noise, startup, lowpass, modechange), each in the
  mode that the deck parameter `mode` sets (`benches/code.inc`), `benches/blocks/` the
  block benches, and `benches/crossings.toml`, the sign-off configuration with the crossing
  corners added, for `signoff sim` (kept out of `signoff/`, so CI does not run it).
- `layout/` the Magic Tcl scripts of the node cell (`ota_node.tcl`) and its two parts
  (`ota_full.tcl`, `capbank.tcl`, which reads its sizes from `cells/capbank.spice`).
- `signoff/` the three sign-off configurations, the cells and benches that two of them share
  (`filter.toml`), the locked limits and the pending list.
- `bessel/` the measurement code that the benches' post scripts call: coherent DFT and
  harmonics, group delay, phase margin, settle time.
- `model/` the Python model: its block runs (`characterise.py`, with the decks in
  `benches/model/`), the parameter file (`params.py`), the ladder (`ladder.py`), the effects of
  the OTA, one function each (`effects.py`), their sum on the ladder (`filter.py`), the bench
  (`bench.py`) and the long records (`sweeps.py`).
- `scripts/` the capacitor bank's generator, `scripts/crossings.py`, which writes the crossings
  table, `scripts/layout_png.py`, which draws the layout picture, and the datasheet's generators
  (`plot_response.py`, `plot_trim.py`, `plot_spectrum.py`, `datasheet_table.py`, with
  `run_files.py`, which reads a sign-off run).
- `tests/` the tests of that code and of the crossings table, DC sign and balance checks of the
  OTAs (`tests/cases/cells.toml` lists their decks for `signoff sim`), and a check that the
  nodeloop bench repeats the filter's node networks and common-mode stages exactly; inputs in
  `tests/cases/`, the model's known answers (`tests/test_model.py`), and the planted faults (one
  in the bias, one in the CMFF OTA's detector, two in the layout, of which one is the mode's) in
  `tests/faults/`.
- `doc/` design notes, with the generated crossings table, the design review table, the
  layout picture, and the datasheet with its generated plots and tables in `doc/datasheet/`.
