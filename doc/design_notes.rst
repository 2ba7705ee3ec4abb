Design notes
============

Each design failure met while building the filter, with its cause and its fix, and each change
from the plan where the transistors disagreed with a plan figure. Figures are from the schematic
(kit transistors, junction areas and estimated wire loads). A figure "at tt" is from
``signoff sim signoff/bessel.toml BENCH --corner tt``, for a filter bench or a block bench of
``benches/blocks/`` as named; corner figures are from the whole ``signoff run`` of the release. Rows still missed, with their attempts, are under `Rows not met yet`_.

Failures and fixes
------------------

Common-mode oscillation of the whole filter at 81 MHz
   *Seen:* the startup bench at tt never settled: node 4's common mode swung 1 V peak to peak at
   81 MHz, node 3's 0.35 V and node 2's 0.1 V, with the differential mode quiet (a 1.5 us
   transient of the whole filter from its operating point, kicked by a 10 mV pulse on one input).
   A 20 pF capacitor on node 4's cmc did not stop it.

   *Cause:* the CMFF sink path of every OTA has two poles (the detector's PMOS diode and the NMOS
   sink gate) against one in the output mirror path. With L = 2 um sinks the sink gate carried
   35 um2 of gate per OTA unit, and the common-mode current that the CMFF leaves over reached 58%
   of the transconductance at 80 MHz, in phase with the input
   (``benches/blocks/ota_cm_residue.sp``). The termination of node 4, then a CMFF-only OTA of 4.6
   units reading and writing its own node, turned that residue into a negative common-mode
   conductance on node 4. A capacitor on cmc slows only the feedback path, not the feedforward
   one.

   *Fix:* CMFF sinks and their leg at L = 1 um with the same W/L: the residue at 80 MHz falls to
   19%, and the same transient stays still. The plan's L of 2 um or more for the sinks, against
   flicker noise, could not be kept. The resistor terminations below later removed the
   self-connected OTAs altogether.

CMFF output current drifting over the corners
   *Seen:* the startup bench read 99 (unsettled) at ss_cold, ss_hot and ff_hot although the
   start-up itself completed: node common modes stood 33 to 84 mV from vcm, outside the 30 mV
   window. With every terminal at vcm, one full OTA sourced +4.5 uA a side at ss_cold and sank
   6.4 uA at ff_hot (``benches/blocks/ota_op.sp``), against loop gains of 2 to 4.

   *Cause:* the detector devices were 0.99 um fingers against one 3.6 um finger per driver. Their
   current ratio rests on the narrow-width threshold shift, which moves with process and
   temperature.

   *Fix:* each driver is four 1 um fingers and each detector and reference device one such
   finger, so the detector holds a quarter of the driver current at every corner. The residue
   fell to -0.34 to +0.57 uA a side over the five corners after the sinks were made 1.3% wider
   than the leg's fingers to centre it. The bias block's devices took the same 1 um finger.

Supply current above 6 mA
   *Seen:* 6.42 to 6.68 mA at tt (startup bench) with the plan's sizes.

   *Cause:* the plan's count gave the reference and feedback branches 0.1 mA; they take 1.75 I_D
   per full-OTA unit, and making the termination of node 4 a full OTA (for a common-mode loop
   gain above the 0.9 of the node reader alone) added 0.5 mA more.

   *Attempts:* the feedback branches of the termination scaled in width to a quarter gave 5.59
   mA but a -9.3 uA feedback offset (narrow devices against wide ones) and node 4 61 mV below
   vcm; one full unit plus a CMFF-only OTA of 3.631 units as the termination gave 5.99 mA but HD3
   of -37.5 dBc at tt, against -46.1 with the full OTA of 4.631 units, since node 4's
   common mode at 2f rose from 5.8 to 9.2 mV; a sink leg at a quarter of I_D then gave 5.72 mA but
   raised the CMFF residue at 80 MHz from 19% to 29% and took HD3 at tt to -35.7 dBc. None was
   kept.

   *Fix:* see the resistor terminations.

Resistor terminations of nodes 1 and 4
   *Cause of the change:* g_11 and g_44 read and write their own node. As self-connected CMFF
   OTAs they give the node a differential conductance g, but also their CMFF residue as a
   positive common-mode feedback, their noise and about 2.2 mA of supply current in all.

   *Fix:* a res_high_po resistor of 2/g between the two sides of the node gives each side the
   same differential conductance g with no common-mode conductance, no supply current and no
   distortion. Every gm follows the bias resistor, a res_high_po of the same width, so the
   ratio of g to the couplings holds over the corners. Supply current fell to 4.18 mA at tt,
   HD3 was -45.3 dBc with node 4's cmc left without a capacitor, and the node 4 loop kept
   104 degrees or more of margin at tt, ss_cold and ff_cold.

Output noise above 450 uVrms
   *Seen:* 469.5 uVrms at 27 C and 495.6 at 85 C at tt with the plan's CN of about 1.5 pF.

   *Cause:* by device type, of the output noise power at 27 C (per-device totals of a .noise
   run of the whole filter at code 3): driver thermal 18%, sink thermal 18%, sink flicker 17%,
   driver flicker 15%, output mirror and load thermal 20%, feedback branches 8%. The CMFF sinks
   carry the full driver current and give as much noise as the drivers.

   *Attempt:* sinks at L = 1.5 um: 457.5 and 487.2 uVrms, with the CMFF residue at 80 MHz
   raised from 19% to 37%. Not kept.

   *Fix:* with the current freed by the resistor terminations, every transconductance and
   capacitance is scaled by 1.35 (the full OTA of each node is 1.35 unit OTAs): 413.2 and
   437.0 uVrms at 27 and 85 C at tt with CN of 1.95 pF and 5.74 mA of supply current. The
   damped terminations below raised CN to 2.07 pF: 385.9 and 400.1 uVrms, with 5.83 mA, in the
   sign-off run of this release.

HD3 at ss_hot
   *Seen:* -39.97 dBc at ss_hot against -40 (the other corners -43.9 to -47.0 dBc).

   *Fix:* every PMOS finger of the OTAs 30% wider (2.275 um against 1.75 um), all at one current
   density so that the CMFF and feedback ratios keep: -41.5 dBc at ss_hot in the sign-off run,
   and -40.2 dBc after the damped terminations below. The output mirror pole falls with it.

Group delay peaking from excess phase
   *Seen:* with the wider PMOS, the group delay peaked 6.1% above its DC value near 20 MHz at
   ff_cold: 6.41% deviation against 6%.

   *Cause:* the OTAs' excess phase raises the Q of the ladder's sections, while the resistor
   terminations have none.

   *Fix:* both terminations 10% below 2/g, which damps the sections: 2.77% at ff_cold and tt
   with CN unchanged (ac). The -3 dB frequency rose 6% with it, so CN went from 1.91 to 2.07 pF
   (1.91 pF had been set to move ss_hot, which sits on code 0 at the end of the trim range, away
   from the 37.6 MHz limit: 37.64 MHz at 1.95 pF).

Node 4 loop capacitor
   With two units of feedback at node 4 the loop needed 5 pF at its cmc for 61 degrees at
   ff_cold (45 degrees without). With the resistor termination node 4 had its reader's unit
   alone and no capacitor, 78 to 88 degrees at the worst node over the five corners. Since the
   comparison at cmc integrates, node 4 has its own network again (below).

OTA balance check caught the common-mode offset
   *Seen:* ``test_outputs_balanced`` compares the two output currents of a 10 mV input step
   within 10%; with the 2.275 um PMOS they are 1.64 and -1.49 uA, 10.4% apart.

   *Cause:* the OTA's common-mode output current at vcm (about 0.08 uA a side at tt, the residue
   of the CMFF) adds to both; the differential balance itself is exact.

   *Kept:* the test stayed in as a listed miss (strict xfail), and
   ``test_outputs_balanced_differential`` measures the balance from a positive and a negative
   step, where the offset cancels (``tests/cases/ota_balance.sp``): within 2%. The test ties the
   full OTA's feedback outputs to vcm, so their net current moves vcm. With the integrating
   comparison at cmc the outputs are 1.65 and -1.51 uA, 9.6% apart, and the test passes without
   the xfail.

OTA sign check read the output current with the wrong sign
   *Cause:* the DC check in ``tests/cases/ota_sign.sp`` took ``-i()`` of the sources that hold
   the outputs as the current into each output. ngspice counts a source's current from its +
   node through it to its - node, so ``i()`` is the current that the OTA pushes into the held
   node. The test failed on the non-inverting OTA, whose sign the ac bench (positive DC gain and
   DC group delay) and the transients confirm.

   *Fix:* the deck reads ``i()``; a current source pushing into a held node gives that sign.

Capacitor bank benches lost their loop state
   *Cause:* in ngspice, vectors made after an analysis belong to that analysis's plot and are lost
   when the next analysis makes a new one; and ``>`` in a control-block expression was read as a
   redirection.

   *Fix:* every loop vector is made with ``let`` before the first analysis, where it lives in
   the constant plot, and the comparison uses ``gt``.

Start-up ramp files empty
   *Cause:* ``shell echo ... > file`` in the control block wrote empty files.

   *Fix:* the deck writes them with the interpreter's own ``echo ... > file``.

Noise bench lost its plot
   *Cause:* the noise bench selected the integrated plot by the name ``noise2``; after the trim
   search's eight AC runs and resets the plots are numbered otherwise.

   *Fix:* the integrated noise is read from the current plot, which the noise analysis leaves
   there.

Phase margin not wrapped
   *Cause:* ``bessel/response.py`` returned 180 degrees plus the loop phase without wrapping, so a
   phase past -180 degrees gave a margin above 180.

   *Fix:* the margin is wrapped into -180 to 180 degrees; ``tests/test_measure.py`` has a case
   with the phase past -180 degrees.

OTA first cuts
   Each first cut of the OTA that failed on the kit's transistors, with the change that mended it
   (block benches under ``benches/blocks/``):

   - PMOS loads of L = 1 um put the mirror pole near 0.3 GHz: low-threshold PMOS at L = 0.5 um
     puts it near 1 GHz.
   - A 4 uA output offset from channel-length modulation: PMOS at L = 0.5 um with the sink leg's
     gate near vcm.
   - A -17.6 uA CMFB offset from the narrow-width threshold of the detector against a wider
     reference: the reference device has the detector's width.
   - PMOS loads of W = 6 um went into triode at ss_hot: 14 um per side (eight 1.75 um fingers).

Changes from the plan
---------------------

Where the transistors disagreed with a plan figure, the transistors won:

- g_11 and g_44 are res_high_po resistors of 2/g between the two sides of nodes 1 and 4, not
  CMFF-only OTAs (above).
- The filter is scaled by 1.35, against noise: the full OTA of each node is 1.35 unit OTAs of
  303 uS at tt. CN is 2.07 pF per side, set from the ac bench at tt, which lands on code 3 at
  41.6 MHz; the untrimmed part is 0.494 pF per side at every node.
- The terminations are 10% below 2/g, against the OTAs' excess phase.
- Every PMOS finger of the OTAs is 2.73/0.6 um, the W/L that HD3 at ss_hot set at 2.275/0.5 um,
  lengthened for matching (HD2 attempt 1 below).
- Each driver is four 1 um fingers, the detector's finger (above).
- The CMFF sinks are L = 1 um, not 2 um or more (above).
- The PMOS loads and mirrors are low-threshold devices at L = 0.5 um, for headroom at 1.62 V and a
  mirror pole near 1 GHz.
- The reference and feedback branches take 1.25 I_D per full-OTA unit, not 0.1 mA in all.
- Every cmc carries a res_high_po in series with a MIM capacitor, on which the comparison
  integrates: 1.15 kohm and 14 pF at nodes 1 to 3, 9 kohm and 3.6 pF at node 4.
- The PMOS loads and mirrors are low-threshold devices, for headroom at 1.62 V.
- The reference and feedback branches take 1.75 I_D per full-OTA unit, not 0.1 mA in all.
- Node 4's cmc has no capacitor; nodes 1 to 3 keep a res_high_po in series with a MIM capacitor
  at cmc, scaled with the 1.35 so that the pole stays near 2 MHz and the zero near 14 MHz.

Rows not met yet
----------------

HD2 with mismatch: -41.5 dBc worst of 16 samples at tt, -27.2 dBc at ss_cold, against -45
   From the sign-off run of this release (locked hd2 row at tt, and the project's hd2_corners
   row at all five corners): worst per corner tt -41.5, ss_cold -27.2, ss_hot -43.5, ff_cold
   -37.2, ff_hot -51.6 dBc. The worst samples carry 8 to 23 mV of common mode at f on nodes 1 to
   3, whose loops are slow on purpose against the 2f common mode behind HD3; node 4, whose loop
   is fast, carries at most 5 mV. HD2 = Vcm / (2 Vov) in the readers then grows most where Vov
   is lowest, at ss_cold. The first attempt, on the matching of the OTAs, follows.

HD2 attempt 1: matching of the conversion terms
   *Change:* every PMOS finger of the OTAs (loads, output mirrors, detector load and copy, and
   the feedback and reference copies, so that their ratios keep) went from 2.275/0.5 um to
   2.73/0.6 um, the same W/L and so the same Vdsat. The threshold error of load against mirror,
   70 to 72% of the common mode at f at nodes 2 and 3, falls as 1/L. The top-ups were set again
   with ``benches/blocks/node_cap.sp`` (2.073 pF a side at every node, code 3), and CN was kept,
   since tt still trims to code 3.

   *Result:* HD2 and HD3 with mismatch improve at every corner read, but the matching lever is
   small against the 18 dB that ss_cold needs. The sixteen samples at ss_cold, tt and ss_hot
   (``signoff sim signoff/bessel.toml hd --corner C --samples 16``), against the release:

   ============================== ===================== ===================== =====================
   figure                         tt                    ss_cold               ss_hot
   ============================== ===================== ===================== =====================
   HD2, worst of 16 (dBc)         -42.3 (-41.5)         -28.9 (-27.2)         -44.7 (-43.5)
   HD3 nominal (dBc)              -46.8 (-45.4)         -44.7 (-43.0)         -41.9 (-40.2)
   HD3, worst of 16 (dBc)         -43.1 (-41.8)         -32.1 (-30.6)         -40.5 (-38.8)
   CM at f, node 1 (mV)           8.2 (8.4)             13.3 (14.0)           6.5 (6.8)
   CM at f, node 2 (mV)           8.8 (10.3)            16.8 (20.3)           7.8 (9.2)
   CM at f, node 3 (mV)           10.6 (12.1)           20.3 (23.5)           9.3 (10.7)
   CM at f, node 4 (mV)           5.4 (6.3)             9.1 (10.9)            4.9 (5.7)
   DC CM inner/out, worst (mV)    62/84 (66/85)         77/104 (86/111)       67/91 (72/93)
   DC CM inner/out, nominal (mV)  5.6/9.2 (4.0/4.4)     11.5/17.4 (11.0/16.8) 8.8/14.0 (6.8/11.2)
   ============================== ===================== ===================== =====================

   The release's figures are in parentheses; CM at f is the worst of 16 at each node. The
   hd3_mismatch row is now met at tt and ss_hot, not at ss_cold. At ff_cold, HD2 is -38.0 dBc worst
   of 16 (-37.2 before) and HD3 -46.2 dBc nominal and -39.9 worst. Supply current is 5.69 mA at tt
   (startup, 5.83 before), noise 416.6 and 433.8 uVrms at 27 and 85 C (noise), against 385.9 and
   400.1. The trim holds: 41.6 MHz at code 3 at tt, 40.3 at code 0 at ss_hot, 38.2 at code 1 at
   ss_cold, 39.0 at code 7 at ff_cold and 39.2 at code 6 at ff_hot, group delay deviation at most
   3.2% (ff_cold), and the common-mode loop keeps 73 degrees at ff_cold's code 7 (cmloop). At the
   signal peak the output mirror is 134 mV above Vdsat at ss_hot (115 before) and the driver 408
   mV; at ss_cold 434 and 509 mV (``benches/blocks/ota_op.sp``).

   *What limits it:*

   - A pfet_01v8 load needs 0.46 V more Vsg than the low-threshold device at the operating
     current (1.23 against 0.77 V at ss_cold, 1.14 against 0.69 V at ss_hot). That leaves the
     drivers about 70 mV above Vdsat at ss_cold and below it at ss_hot, so the device type cannot
     change at 1.62 V. pfet_01v8_hvt needs 0.08 to 0.1 V more still.
   - A longer finger lowers both the mirror pole and the OTA's output conductance, which is the
     only loss at nodes 2 and 3. At 2.275/0.5 um the OTA's excess phase at 40 MHz is 3.7 degrees
     at ff_cold (``benches/blocks/ota_ac.sp``); with the load and mirror alone at 3.41/0.75 um it
     is 7.5 degrees and the output conductance is 35% lower, and ff_cold peaks to 51.2 MHz at
     code 7 with 16.9% group delay deviation. Every PMOS finger at 3.185/0.7 um, with CN raised
     to 2.197 pF so that tt trims to code 3, passes ac (38.0 to 41.9 MHz, at most 4.0%) and
     gives HD2 -42.9, -30.2 and -45.5 dBc at tt, ss_cold and ss_hot, but the lower loss raises
     the passband gain and the noise to 442.9 and 460.5 uVrms, above 450 at 85 C.
   - The load and mirror lengthened without the detector load and copy move the CMFF residue
     (-2.7 to -0.2 uA a side over the corners at 0.6 um against -0.28 to +0.77), because the
     copy no longer tracks the mirror's channel-length modulation. Every PMOS finger must
     change together.
   - A detector of four driver fingers, two in parallel over two in series, has four times the
     area at about the same W/L and gave HD2 -32.7 dBc at ss_cold. Its current is 6.6 to 10%
     below a single finger (body effect on the upper pair), so against the single-finger
     reference the nominal node common mode moved 60 mV. It needs the reference device built
     the same way.

   The remaining HD2 at ss_cold is not only matching. In the worst sample (16) the common mode at
   f on nodes 2 and 3 fell by 3.6 dB at 0.75 um while HD2 moved 0.5 dB, because the same sample
   sits 50 to 86 mV below vcm at those nodes, which lowers the readers' Vov. The DC offsets must
   therefore come down with the common mode at f.

Model agreement on HD3
   The Python model is not built yet.

Group delay at the ff_cold_rchigh crossing: 8.75 % against 6 %
   From ``make crossings`` on the schematic: fast transistors with high resistors and capacitors
   at -40 C and 1.98 V trim to code 2 (40.93 MHz), and the group delay deviates 8.75 % from its
   DC value, where the five corners reach at most 4.60 % (ff_cold). No attempt is recorded yet.

Trim range at ss_hot
   ss_hot trims to end code 0 at 38.36 MHz, below the 40 MHz that half a step to spare needs
   (same run). Every crossing trims to codes 1 to 5.

Crossings
---------

The five corners pair slow transistors with low supply and high resistors and capacitors, and
fast transistors with high supply and low ones. The crossings break those pairings within the
specification's ranges. They are corners of ``benches/crossings.toml``, which includes the
sign-off configuration and is kept out of ``signoff/`` so that CI does not run it. ``make
crossings`` runs ``scripts/crossings.py``, which simulates each block's shortest bench, the bias
start-up and the filter's ac bench once at every crossing with ``signoff sim``, adds the ac bench
at the five sign-off corners for the trim range, and writes the table below. Every figure in it
is from the schematic.

.. list-table:: Crossing corners
   :header-rows: 1

   * - crossing
     - transistors
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_rclow, ss_hot_rclow
     - ss
     - 1.62 V
     - -40 C, 85 C
     - low
   * - ff_cold_rchigh, ff_hot_rchigh
     - ff
     - 1.98 V
     - -40 C, 85 C
     - high
   * - sf_cold, sf_hot, fs_cold, fs_hot
     - sf, fs
     - 1.62 V
     - -40 C, 85 C
     - typical

A block works at a crossing when its bench runs and every condition below holds. The rows
column gives the verdict of ``signoff sim`` on the specification's rows that read the bench (f3db
and group delay for the ac bench); the block benches feed no row.

.. list-table:: Conditions for a working block
   :header-rows: 1

   * - bench
     - block
     - works when
   * - bias_op
     - bias
     - M1 carries at least 5 uA, vcm lies within 0.5 V to vdd - 0.4 V, M2 and M5 are saturated
   * - bias_startup
     - bias
     - the bias settles within 1 us after a 100 ns and after a 1 ms supply ramp
   * - ota_op
     - full OTA
     - every device stays saturated at both peaks of 300 mVpp on inputs and outputs
   * - ota_ac
     - both OTAs
     - gm within 10% of the replica's 302 uS, and gcm/gm below 0.2
   * - capbank_ac
     - capacitor bank
     - every code is decoded to its thermometer lines, and every step lies within 2% of q
   * - ac
     - filter
     - the best code lies inside codes 0 to 7 with half a step to spare at an end code: at code 0
       the -3 dB frequency is at least 40 MHz, at code 7 at most 40 MHz

.. crossings table begin, written by scripts/crossings.py (make crossings)

.. list-table::
   :header-rows: 1
   :widths: 12 10 48 18 12

   * - corner
     - bench
     - figures
     - works
     - rows
   * - ss_cold_hv
     - bias_op
     - vcm 0.921 V, M1 19.6 uA, driver gm 293 uS
     - yes
     - no row
   * - ss_cold_hv
     - bias_startup
     - settle 100 ns ramp 0.0202 us, 1 ms ramp 0 us
     - yes
     - no row
   * - ss_cold_hv
     - ota_op
     - least Vds - Vdsat 455 mV, supply 269 uA, output offset -0.14 uA
     - yes
     - no row
   * - ss_cold_hv
     - ota_ac
     - gm full 310 uS, CMFF-only 310 uS, gcm/gm 0.043, excess-phase pole 532 MHz
     - yes
     - no row
   * - ss_cold_hv
     - capbank_ac
     - worst step error 0.90 %, code 7 / code 0 1.803, decoder errors 0
     - yes
     - no row
   * - ss_cold_hv
     - ac
     - code 1, f3db 41.02 MHz, untrimmed 34.53 MHz, group delay 5.56 %
     - yes
     - f3db met, group_delay met
   * - ff_hot_lv
     - bias_op
     - vcm 1.010 V, M1 43.6 uA, driver gm 319 uS
     - yes
     - no row
   * - ff_hot_lv
     - bias_startup
     - settle 100 ns ramp 0.071 us, 1 ms ramp 0 us
     - yes
     - no row
   * - ff_hot_lv
     - ota_op
     - least Vds - Vdsat 160 mV, supply 453 uA, output offset 0.07 uA
     - yes
     - no row
   * - ff_hot_lv
     - ota_ac
     - gm full 295 uS, CMFF-only 295 uS, gcm/gm 0.079, excess-phase pole 438 MHz
     - yes
     - no row
   * - ff_hot_lv
     - capbank_ac
     - worst step error 0.48 %, code 7 / code 0 1.935, decoder errors 0
     - yes
     - no row
   * - ff_hot_lv
     - ac
     - code 5, f3db 40.87 MHz, untrimmed 51.99 MHz, group delay 5.33 %
     - yes
     - f3db met, group_delay met
   * - ss_cold_rclow
     - bias_op
     - vcm 0.982 V, M1 29.6 uA, driver gm 355 uS
     - yes
     - no row
   * - ss_cold_rclow
     - bias_startup
     - settle 100 ns ramp 0.0502 us, 1 ms ramp 0 us
     - yes
     - no row
   * - ss_cold_rclow
     - ota_op
     - least Vds - Vdsat 434 mV, supply 247 uA, output offset -0.33 uA
     - yes
     - no row
   * - ss_cold_rclow
     - ota_ac
     - gm full 283 uS, CMFF-only 283 uS, gcm/gm 0.044, excess-phase pole 522 MHz
     - yes
     - no row
   * - ss_cold_rclow
     - capbank_ac
     - worst step error 0.44 %, code 7 / code 0 1.847, decoder errors 0
     - yes
     - no row
   * - ss_cold_rclow
     - ac
     - code 5, f3db 41.22 MHz, untrimmed 51.30 MHz, group delay 1.00 %
     - yes
     - f3db met, group_delay met
   * - ss_hot_rclow
     - bias_op
     - vcm 1.125 V, M1 50.1 uA, driver gm 308 uS
     - yes
     - no row
   * - ss_hot_rclow
     - bias_startup
     - settle 100 ns ramp 0.081 us, 1 ms ramp 0 us
     - yes
     - no row
   * - ss_hot_rclow
     - ota_op
     - least Vds - Vdsat 134 mV, supply 515 uA, output offset -0.35 uA
     - yes
     - no row
   * - ss_hot_rclow
     - ota_ac
     - gm full 271 uS, CMFF-only 271 uS, gcm/gm 0.105, excess-phase pole 500 MHz
     - no: full OTA gm off the replica's by over 10%; CMFF-only OTA gm off the replica's by over 10%
     - no row
   * - ss_hot_rclow
     - capbank_ac
     - worst step error 0.27 %, code 7 / code 0 1.907, decoder errors 0
     - yes
     - no row
   * - ss_hot_rclow
     - ac
     - code 4, f3db 39.09 MHz, untrimmed 43.70 MHz, group delay 2.23 %
     - yes
     - f3db met, group_delay met
   * - ff_cold_rchigh
     - bias_op
     - vcm 0.854 V, M1 17.8 uA, driver gm 301 uS
     - yes
     - no row
   * - ff_cold_rchigh
     - bias_startup
     - settle 100 ns ramp 0.0238 us, 1 ms ramp 0 us
     - yes
     - no row
   * - ff_cold_rchigh
     - ota_op
     - least Vds - Vdsat 235 mV, supply 246 uA, output offset 0.05 uA
     - yes
     - no row
   * - ff_cold_rchigh
     - ota_ac
     - gm full 327 uS, CMFF-only 327 uS, gcm/gm 0.042, excess-phase pole 457 MHz
     - yes
     - no row
   * - ff_cold_rchigh
     - capbank_ac
     - worst step error 0.22 %, code 7 / code 0 1.904, decoder errors 0
     - yes
     - no row
   * - ff_cold_rchigh
     - ac
     - code 2, f3db 41.44 MHz, untrimmed 37.50 MHz, group delay 8.28 %
     - yes
     - f3db met, group_delay missed
   * - ff_hot_rchigh
     - bias_op
     - vcm 0.902 V, M1 27.1 uA, driver gm 265 uS
     - yes
     - no row
   * - ff_hot_rchigh
     - bias_startup
     - settle 100 ns ramp 0.0349 us, 1 ms ramp 0 us
     - yes
     - no row
   * - ff_hot_rchigh
     - ota_op
     - least Vds - Vdsat 159 mV, supply 481 uA, output offset 0.25 uA
     - yes
     - no row
   * - ff_hot_rchigh
     - ota_ac
     - gm full 318 uS, CMFF-only 318 uS, gcm/gm 0.062, excess-phase pole 446 MHz
     - yes
     - no row
   * - ff_hot_rchigh
     - capbank_ac
     - worst step error 0.23 %, code 7 / code 0 1.912, decoder errors 0
     - yes
     - no row
   * - ff_hot_rchigh
     - ac
     - code 2, f3db 38.33 MHz, untrimmed 34.41 MHz, group delay 3.92 %
     - yes
     - f3db met, group_delay met
   * - sf_cold
     - bias_op
     - vcm 0.862 V, M1 20.5 uA, driver gm 312 uS
     - yes
     - no row
   * - sf_cold
     - bias_startup
     - settle 100 ns ramp 0.033 us, 1 ms ramp 0 us
     - yes
     - no row
   * - sf_cold
     - ota_op
     - least Vds - Vdsat 476 mV, supply 229 uA, output offset -0.25 uA
     - yes
     - no row
   * - sf_cold
     - ota_ac
     - gm full 283 uS, CMFF-only 283 uS, gcm/gm 0.043, excess-phase pole 541 MHz
     - yes
     - no row
   * - sf_cold
     - capbank_ac
     - worst step error 0.97 %, code 7 / code 0 1.797, decoder errors 0
     - yes
     - no row
   * - sf_cold
     - ac
     - code 4, f3db 39.83 MHz, untrimmed 43.45 MHz, group delay 1.01 %
     - yes
     - f3db met, group_delay met
   * - sf_hot
     - bias_op
     - vcm 0.942 V, M1 33.4 uA, driver gm 279 uS
     - yes
     - no row
   * - sf_hot
     - bias_startup
     - settle 100 ns ramp 0.0707 us, 1 ms ramp 0 us
     - yes
     - no row
   * - sf_hot
     - ota_op
     - least Vds - Vdsat 264 mV, supply 466 uA, output offset -0.32 uA
     - yes
     - no row
   * - sf_hot
     - ota_ac
     - gm full 280 uS, CMFF-only 280 uS, gcm/gm 0.076, excess-phase pole 508 MHz
     - yes
     - no row
   * - sf_hot
     - capbank_ac
     - worst step error 0.09 %, code 7 / code 0 1.897, decoder errors 0
     - yes
     - no row
   * - sf_hot
     - ac
     - code 3, f3db 37.93 MHz, untrimmed 37.93 MHz, group delay 4.02 %
     - yes
     - f3db met, group_delay met
   * - fs_cold
     - bias_op
     - vcm 0.942 V, M1 21.7 uA, driver gm 318 uS
     - yes
     - no row
   * - fs_cold
     - bias_startup
     - settle 100 ns ramp 0.041 us, 1 ms ramp 0 us
     - yes
     - no row
   * - fs_cold
     - ota_op
     - least Vds - Vdsat 207 mV, supply 243 uA, output offset -0.19 uA
     - yes
     - no row
   * - fs_cold
     - ota_ac
     - gm full 299 uS, CMFF-only 299 uS, gcm/gm 0.042, excess-phase pole 421 MHz
     - yes
     - no row
   * - fs_cold
     - capbank_ac
     - worst step error 0.23 %, code 7 / code 0 1.910, decoder errors 0
     - yes
     - no row
   * - fs_cold
     - ac
     - code 4, f3db 37.95 MHz, untrimmed 42.38 MHz, group delay 3.50 %
     - yes
     - f3db met, group_delay met
   * - fs_hot
     - bias_op
     - vcm 1.030 V, M1 35.4 uA, driver gm 281 uS
     - yes
     - no row
   * - fs_hot
     - bias_startup
     - settle 100 ns ramp 0.081 us, 1 ms ramp 0 us
     - yes
     - no row
   * - fs_hot
     - ota_op
     - least Vds - Vdsat 107 mV, supply 499 uA, output offset 0.30 uA
     - yes
     - no row
   * - fs_hot
     - ota_ac
     - gm full 286 uS, CMFF-only 286 uS, gcm/gm 0.117, excess-phase pole 428 MHz
     - yes
     - no row
   * - fs_hot
     - capbank_ac
     - worst step error 0.36 %, code 7 / code 0 1.916, decoder errors 0
     - yes
     - no row
   * - fs_hot
     - ac
     - code 3, f3db 39.11 MHz, untrimmed 39.11 MHz, group delay 1.49 %
     - yes
     - f3db met, group_delay met
   * - tt
     - ac
     - code 3, f3db 41.54 MHz, untrimmed 41.54 MHz, group delay 1.01 %
     - yes
     - f3db met, group_delay met
   * - ss_cold
     - ac
     - code 0, f3db 41.84 MHz, untrimmed 31.40 MHz, group delay 2.33 %
     - yes
     - f3db met, group_delay met
   * - ss_hot
     - ac
     - code 0, f3db 40.23 MHz, untrimmed 29.09 MHz, group delay 0.57 %
     - yes
     - f3db met, group_delay met
   * - ff_cold
     - ac
     - code 7, f3db 39.01 MHz, untrimmed 61.54 MHz, group delay 3.12 %
     - yes
     - f3db met, group_delay met
   * - ff_hot
     - ac
     - code 6, f3db 39.29 MHz, untrimmed 56.35 MHz, group delay 1.33 %
     - yes
     - f3db met, group_delay met

.. crossings table end
Node DC common mode with mismatch: 20 mV at the inner nodes
   The output meets its 30 mV over 16 samples at tt, ss_cold, ss_hot and ff_cold. The inner
   nodes reach 25.6 to 30.7 mV at tt, ss_cold and ss_hot against the 20 mV target (18.4 mV at
   ff_cold).

   *Attempt 1, integrating comparison at cmc.* The release's loops had DC gains of 1.3 to 4.9, so
   the CMFF residue of the writers set each node's level. In the full OTA, the detector copy
   (fbcopy) and a reference device at vcm (ref) now meet at cmc, which integrates on its
   network, and cmc drives the PMOS feedback sources directly. The sinks are fixed, two detector
   fingers at vcm a side. fbleg and refload are gone. The copy is detload's own finger and the
   reference the detector's own finger, and the sources run at detload's current density, so cmc
   rests at the detect voltage. The comparison then has no systematic offset: without a tone
   every node sits within 0.7 mV of vcm at ss_cold. With the tone on, the square-law detector
   reads Vpk^2 / (16 Vov) more, and the loop puts the nodes 3 to 8 mV below vcm (nominal
   samples). One detector finger of sink was too little. It saturated the loops of nodes 3 and 4
   at 150 mV in one ss_cold sample, because only the sink can take up what the writers' CMFF
   residue sources. The cmc networks were re-sized with cmloop at each corner's trimmed code.

   Figures from the schematic, 16 fixed-seed samples, runs c3_hd_tt, c3_hd_ss_cold,
   c3_hd_ss_hot, c3_hd_ff_cold, c3_cmloop_*, c3_startup_*, c3_noise_tt27 and c3_noise_tt85
   against the release (base):

   .. list-table::
      :header-rows: 1

      * - figure
        - tt, base / new
        - ss_cold, base / new
        - ss_hot, base / new
      * - DC offset, worst inner / output (mV)
        - 66 / 85, 25.6 / 14.4
        - 86 / 111, 30.7 / 16.4
        - 72 / 93, 28.0 / 15.3
      * - HD2, worst of 16 (dBc)
        - -41.5, -40.8
        - -27.2, -29.1
        - -43.5, -43.9
      * - HD3, nominal / worst of 16 (dBc)
        - -45.4 / -41.8, -46.2 / -43.4
        - -43.0 / -30.6, -43.2 / -35.4
        - -40.2 / -38.8, -40.5 / -39.5
      * - CM phase margin, trimmed code (deg)
        - 81.8, 75.3 (code 3)
        - 81.8, 79.0 (code 0)
        - 92.9, 86.6 (code 0)
      * - start-up (us)
        - 0.38, 0.43
        - 0.54
        - 0.60

   The loops' DC gains are now 22 to 67 at tt (10 to 100 over the corners), and their gains at
   20 MHz at nodes 1 and 2 stay at 0.18 to 0.22, as in the release. The worst phase margin is
   63.5 degrees at ff_cold code 7 (73.9 in the release at the same code). Supply current is 5.59
   mA at tt (5.83 in the release), and output noise 391.1 and 405.6 uVrms at 27 and 85 C (385.9
   and 400.1), the smaller feedback devices adding a little flicker noise.

   The spread left is that of the comparison: sigma 9 to 11 mV at nodes 1 to 3. detload's
   mismatch against the copy's two fingers dominates, then the detector pair against ref.
   Doubling the copy and the reference would take sigma to about 8 mV. That also doubles the
   comparison's transconductance, so the cmc capacitor would grow to about 25 pF a node for the
   same margin, and the copy would load detect, the CMFF pole. A better-matched detload, from
   the mirror work, reaches the nodes directly. The copy must then take detload's new device
   type and length.
