# Bessel-Thomson OTA-C lowpass, 40 MHz, SKY130

Hard IP for the read channel ahead of an ADC: a fourth-order linear-phase Bessel-Thomson lowpass
with a 40 MHz cutoff, built from fully balanced pseudo-differential OTAs whose extra branches form
an inherent common-mode detector, so that one mechanism gives both common-mode feedforward (CMFF)
and common-mode feedback (CMFB). It takes a differential input from a 100 ohm source, drives
300 fF per output side, runs from one 1.62 to 1.98 V supply at -40 to 85 C, and is tuned by a
static 3-bit capacitor trim code. The circuits are hand-written SPICE on the SKY130 kit's devices.

This release is the whole filter on transistors (schematic), with its common-mode control
worked over the fixed-seed mismatch samples. At all five corners it meets every transistor row
of the specification but HD2 with mismatch, which is met at tt, ss_hot and ff_hot and missed at
ss_cold and ff_cold, and the project's row of HD3 with mismatch, missed at ss_cold. The Python
model and the layout come next. What is not met or not built yet is listed in `signoff/pending`,
which CI prints.

## Block diagram

```
                 bessel_lpf (cells/bessel_lpf.spice)
   inp,inn  ->  g_in -> [ node 1 ] <-> [ node 2 ] <-> [ node 3 ] <-> [ node 4 ] -> outp,outn
  (100 ohm)             R11          g_12 / g_21    g_23 / g_32    g_34 / g_43    R44   300 fF
                          |              |              |              |              per side
                      ota_node       ota_node       ota_node       ota_node
                                                                           
   ota_node (cells/ota_node.spice) = ota_full reading the node, with its CMFB outputs on the
                                     node, + capbank (trimmed MIM pair, code t2 t1 t0)
   ota_full (cells/ota_full.spice) = NMOS drivers, PMOS mirrors, detector branch -> CMFF sinks,
                                     detector copy against a reference at vcm, integrated on
                                     cmc -> CMFB sources against fixed sinks
   ota_cmff (cells/ota_cmff.spice) = the same without the reference and CMFB outputs, width `size`
   capbank  (cells/capbank.spice)  = base MIM + seven geometric MIM units behind low-threshold
                                     transmission gates, 3-bit code decoded to a thermometer
   bias     (cells/bias.spice)     = beta-multiplier on res_high_po, start-up leg, driver replica
                                     whose gate is vcm
   R11, R44                        = res_high_po between the two sides of nodes 1 and 4: the
                                     terminations g_11 and g_44 of the ladder; R11 is split in
                                     two halves whose midpoint a 10 pF MIM holds at AC, for
                                     common-mode conductance at node 1
```

Every node has the same capacitance, 2.07 pF per side at code 3, of which 0.494 pF is untrimmed
and equalised with MIM top-ups. The couplings follow the element values of the equally
terminated ladder. The full OTA of each node is 1.35 unit OTAs (409 uS at tt); the unit's gm
follows the bias block's poly resistor, and so do the two terminations.

## Results

All figures are from the schematic (kit transistors with junction areas and estimated wire
loads, no extraction), from the run `signoff run signoff/bessel.toml` of this release (the run
that CI makes), at the best trim code of each corner. Corners: tt 1.8 V 27 C; ss_cold 1.62 V
-40 C, high R and C; ss_hot 1.62 V 85 C, high R and C; ff_cold 1.98 V -40 C, low R and C;
ff_hot 1.98 V 85 C, low R and C.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| -3 dB frequency after trim | 37.6 to 42.4 MHz | 41.54 MHz (code 3) | 39.01 MHz at ff_cold (code 7), 41.84 at ss_cold (code 0) | met |
| group delay deviation, 1 to 40 MHz | at most 6 % | 1.01 % | 3.12 % at ff_cold | met |
| HD3, 10 MHz, 300 mVpp out | at most -40 dBc | -46.4 dBc | -41.9 dBc at ss_hot | met |
| HD3 stretch | at most -45 dBc | -46.4 dBc | -41.9 dBc at ss_hot | stretch, missed |
| HD2, worst of 16 mismatch samples | at most -45 dBc | -46.0 dBc | -34.5 dBc at ss_cold (sample 6), -41.1 at ff_cold | pending |
| HD3, worst of 16 mismatch samples (project row) | at most -40 dBc | -43.8 dBc | -35.2 dBc at ss_cold (sample 6), -40.7 at ss_hot | pending |
| output DC common mode from vcm, worst of 16 (project row) | at most 30 mV | 11.5 mV | 14.5 mV at ss_cold (sample 2) | met |
| common-mode phase margin, worst node, trimmed code | at least 50 deg | 69.6 deg | 63.4 deg at ff_cold (node 1, code 7) | met |
| output noise, 1 kHz to 100 MHz | at most 450 uVrms | 420.4 (27 C), 437.5 (85 C) | tt only | met |
| supply current | at most 6 mA | 5.54 mA | tt only | met |
| start-up settle | at most 1 us | 0.51 us | 0.65 us at ss_hot | met |
| function: 160 MHz against 10 MHz | at most -30 dB | -36.4 dB | -34.4 dB at ss_cold | met |
| model HD3 against transistors | within 3 dB | model not built | | pending |

Worst of 16 per corner for the two mismatch rows, same run: HD2 -46.0 (tt), -34.5 (ss_cold),
-46.2 (ss_hot), -41.1 (ff_cold), -52.7 dBc (ff_hot); HD3 -43.8, -35.2, -40.7, -41.4 and -47.6 dBc.
The inner nodes' DC common mode stays within 27.4 mV of vcm over the samples. The untrimmed -3 dB
frequency (code 3) spans 29.1 MHz (ss_hot) to 61.5 MHz (ff_cold), same run; ss_hot and ss_cold
use code 0 and ff_cold code 7, the ends of the trim range, each with half a step to spare. The
planted fault that removes the bias start-up leg fails the startup row, as it must (same run).
`doc/design_notes.rst` gives each design failure with its cause and fix, the changes from the
plan, the three attempts on HD2 with their figures and the analysis of the miss, and the
crossings table; `doc/design_review.rst` maps each review finding to the bench that covers it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It
runs every bench of `signoff/bessel.toml` at the five corners, with the fixed-seed mismatch
samples, and holds each figure to the locked limits in `signoff/bessel.limits.toml`. Its last line
is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`.

## Use

Set-up needs Python 3 with numpy and pytest, ngspice, `signoff`, and the SKY130 kit
under `PDK_ROOT`. Two commands do everything from a clean clone:

    make tt      # the main job: the whole filter at the typical corner (two tones from power-up)
    make test    # the unit tests, then the whole sign-off run

`make tt` installs the Python packages if they are missing and runs the lowpass bench at tt;
`make test` runs `pytest` on `tests/` and `signoff run signoff/bessel.toml` whole. `.ci/run` does
the same in CI, after installing what it uses and checking that the capacitor bank's generated
netlist is current.

The block benches are `[[bench]]` entries of `signoff/bessel.toml` with no row, so they get the
same models, corner and cells as the sign-off benches. `signoff run` leaves them out (its spec
check notes them as not run), so they add nothing to its time; all ten at the five corners take
about 50 s of CPU with `signoff sim`. You run them with `signoff sim`:

    make blocks                                       # every block bench at tt, in build/blocks
    signoff sim signoff/bessel.toml ota_op --corner ss_hot --out build/ota_op
    make crossings                                    # outside CI, a few minutes on 2 cores

A block bench reads device quantities (`@m...[gm]`) of the schematic. If a block that it
instantiates gets a layout, add `--schematic`. `make crossings` runs `scripts/crossings.py`, which
simulates each block's shortest bench, the bias start-up and the filter's ac bench at the crossing
corners of `benches/crossings.toml`, and rewrites the crossings table in `doc/design_notes.rst`,
failures included. Run it again after a change to the cells. `JOBS=N` sets the cores that each
`signoff sim` uses (2 by default).

## Layout of the project

- `cells/` the blocks, one a file; `cells/capbank.spice` is generated by `scripts/capbank.py`
  (`make cells/capbank.spice`), which calibrates the units with ngspice runs; its header names
  the generator and its arguments.
- `benches/` the filter benches (ac, hd, cmloop, noise, startup, lowpass), `benches/blocks/` the
  block benches, and `benches/crossings.toml`, the crossing corners for `signoff sim` (kept out of
  `signoff/`, so CI does not run it).
- `signoff/` the sign-off configuration, its locked limits and the pending list.
- `bessel/` the measurement code that the benches' post scripts call: coherent DFT and
  harmonics, group delay, phase margin, settle time.
- `scripts/` the capacitor bank's generator and `scripts/crossings.py`, which writes the
  crossings table.
- `tests/` the tests of that code and of the crossings table, and DC sign and balance checks of
  the OTAs (`tests/cases/cells.toml` lists their decks for `signoff sim`); inputs in
  `tests/cases/`, and the planted fault in `tests/faults/`.
- `doc/` design notes, with the generated crossings table, and the design review table.
