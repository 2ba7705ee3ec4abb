Design notes
============

Each design failure met while building the filter, with its cause and its fix, and each change
from the plan where the transistors disagreed with a plan figure. Up to the drawn node cell the
figures are from the schematic (kit transistors, junction areas and estimated wire loads); from
`Drawn node cell`_ on they are from the filter with its four node cells extracted (capacitance
only) and everything else schematic, unless a figure says schematic. A figure "at tt" is from
``signoff sim signoff/bessel.toml BENCH --corner tt``, for a filter bench or a block bench of
``benches/blocks/`` as named; corner figures are from the whole ``signoff run`` of the release.
Rows still missed are under `Rows not met yet`_, and the attempts of each change in its own
section.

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
   sign-off run of that release.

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
   comparison at cmc integrates, node 4 has its own network again (attempt 1 below).

OTA balance check caught the common-mode offset
   *Seen:* ``test_outputs_balanced`` compares the two output currents of a 10 mV input step
   within 10%. With the 2.275/0.5 um PMOS they were 1.64 and -1.49 uA, 10.4% apart, and with the
   2.73/0.6 um fingers 1.42 and -1.72 uA, 19.5% apart.

   *Cause:* the OTA's common-mode output current at vcm (0.08 uA a side at tt before, 0.15 uA
   now, the residue of the CMFF) adds to both. The differential balance itself is exact, and in
   the filter the integrating comparison takes up the residue.

   *Kept:* the test stays in as a listed miss (strict xfail, and in ``signoff/pending``), and
   ``test_outputs_balanced_differential`` measures the balance from a positive and a negative
   step, where the offset cancels (``tests/cases/ota_balance.sp``): within 2%.

Common-mode loop out of range in one sample
   *Seen:* with one detector finger of fixed feedback sink a side, the loops of nodes 3 and 4
   saturated in ss_cold sample 3, and those nodes sat 150 to 167 mV above vcm (hd with samples).

   *Cause:* with the integrating comparison only the sink can take up what the writers' CMFF
   residue sources, and one finger left too little range.

   *Fix:* two detector fingers of sink and four PMOS fingers of source a side, 38 uA a side of
   range at tt.

Node 1's loop margin with the split termination
   *Seen:* 51.2 degrees at ff_cold code 7 (cmloop), against 58.8 before the split.

   *Cause:* the split termination's series resistor and midpoint capacitor add a common-mode
   pole and zero near the loop's crossover.

   *Fix:* node 1's cmc resistor went from 1.56 to 2.6 kohm, which moves the zero from about 7 to
   4.4 MHz: 63.4 degrees, with the loop gain at 20 MHz at 0.19 as at nodes 2 and 3.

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

HD3 at low supply with the bias current high
   *Seen:* at two crossings that the five corners do not reach, HD3 of the hd bench missed -40
   dBc: -38.5 dBc at ff, 1.62 V, 85 C with low R and C (ff_hot_lv) and -31.5 dBc at ss, 1.62 V,
   85 C with low R and C (ss_hot_rclow), in mode 1 -38.1 and -30.0 dBc (``signoff run
   signoff/crossings.toml`` before the fix, 2026-12-26 10:45 UTC, node cells extracted, with the
   tone held to 300 mVpp as below). The five corners pair 1.62 V with high resistors, where the
   bias current is least. The hd bench also set its tone from the small-signal gain at 10 MHz and
   landed at 275 to 298 mVpp, which read HD3 up to 1.6 dB low at the compressing crossing.

   *Cause:* hot and with low resistors the constant-gm bias runs the drivers at their highest
   current, 138 uA a side in a node cell's OTA at ss_hot_rclow, and vcm, the drivers' Vgs, rises
   to 1.010 V (ff_hot_lv) and 1.125 V (ss_hot_rclow). The output mirrors then keep 0.61 and 0.50 V
   from source to drain against a Vdsat of 0.33 and 0.32 V (0.85 against 0.23 V at tt), and their
   output conductance, the only loss at nodes 2 and 3, rises to 32 and 49 uS a mirror (20 uS at
   tt; operating point of the hd deck, schematic). The passband gain falls, so 300 mVpp out takes
   605 and 863 mVpp in (420 at tt), and the input OTA, which takes that swing, distorts most.
   The same crossing at 1.8 V gives -42.2 dBc (tone from the small-signal gain, 292 mVpp), so the
   headroom is the cause.

   *Bench:* the hd deck now scales its tone from the fundamental of a 0.4 us run, and runs the
   transient again, twice at most, where the output is still over 0.5% off, as compression leaves
   it at ss_hot_rclow; rows hold every hd run within 1% of 300 mVpp (below). The two
   crossings are corners of ``signoff/crossings.toml``, which holds the HD3 rows there in both
   modes.

   *Attempts:* hd at both crossings and noise at tt and 85 C, every node cell and OTA schematic,
   mode 0, tone held to 300 mVpp. Unchanged: -38.6 and -31.4 dBc, 442.1 uVrms (599.9 in mode 1).

   =========================================== ========= ============ ==============
   change                                      ff_hot_lv ss_hot_rclow noise at 85 C
   =========================================== ========= ============ ==============
   every PMOS finger 1.5 times wider           -42.0     -34.8        453.9
   every PMOS finger twice as wide             -44.0     -37.3        463.4
   PMOS fingers 0.8 um long, same W/L          -40.6     -33.4        502.3
   the CMFF-only OTAs' PMOS twice as wide      -41.3                  457.5
   the input OTA's PMOS twice as wide          -40.9     -34.1        444.2
   and its drivers 2/2 um                      -42.0     -34.6        440.6
   and its drivers 1.67/2 um (kept)            -41.8     -34.8        437.9
   2/2 um drivers, the PMOS three times        -         -35.6        441.3
   2/2 um drivers, every other PMOS 1.25 times -         -35.7        446.4
   =========================================== ========= ============ ==============

   HD3 in dBc, noise in uVrms, limit 450. Wider PMOS fingers lower Vdsat, but raise the PMOS gm
   and its thermal noise, and longer ones lower the output conductance and raise the passband
   gain, and the noise with it. Only the input OTA sees the full loss as signal swing, and its
   gates load only the source, so its drivers can be long: 2 um fingers cut their flicker and
   their short-channel HD3, and pay for its wider PMOS. At 2/2 um they carry more current than the
   1/1 um fingers at vcm, and the supply current at tt rose from 5.88 to 5.95 mA (startup); at
   1.67/2 um it is 5.87 mA, and the input OTA's gm about 10% lower, 1 dB off the passband gain.

   *Fix:* the input OTA's drivers and detectors are 1.67/2 um fingers and its PMOS fingers
   5.46/0.6 um. ff_hot_lv meets the row in both modes, -41.5 and -40.3 dBc, and ss_hot_rclow
   reads -34.7 and -34.5 dBc (``signoff run signoff/crossings.toml`` in the CI run
   signoff-bessel-1406, node cells extracted). At the five corners, same run, the nominal HD3
   goes from -44.6 to -46.6 dBc worst (ss_hot), HD2 worst of 16 from -45.4 to -45.8 dBc and HD3
   worst of 16 from -41.1 to -40.7 dBc (both ss_cold), the noise at 85 C from 446.1 to 441.9
   uVrms and the supply current from 5.88 to 5.87 mA; the passband gain falls 1 dB.
   ss_hot_rclow stays missed: the best of the changes that keep the noise row, -35.6 dBc, is 4.4
   dB short. The lever left, a lower vcm from low-threshold drivers, would raise the drivers' and
   detectors' threshold mismatch 1.6 times (the kit's coefficients, not simulated) where HD2 over
   the samples keeps 0.8 dB. It is listed (`Rows not met yet`_).

Common-mode margin at fast, cold, high supply
   *Seen:* ``make crossings`` before the fix (2026-12-26 16:28 UTC, node cells extracted) found
   node 2's detector loop at ff_cold_rchigh (ff, 1.98 V, -40 C, high R and C), code 3, with 48.9
   degrees at its 0.91 MHz crossover against 50. Node 1 had 53.9 and node 3 52.1 degrees there,
   and ff_cold, the worst of the five corners, 51.5. The cmloop bench ran at the five corners only,
   and the crossings table measured no loop.

   *Cause:* the margin comes from the lead of the network's zero at the crossover. The crossover
   moves up with the loop's gain, which is highest with fast transistors at -40 C and 1.98 V (95
   at DC at node 2), and the zero near 7 MHz gave too little lead there. A larger capacitor lowers
   the crossover with the zero: 20 pF in place of 14 gave 47.4 degrees, so the resistor sets the
   margin.

   *Attempts:* cmloop at ff_cold_rchigh, and hd at ss_cold over the 16 samples in both modes
   (2026-12-26 16:22 to 17:11 UTC, node cells extracted):

   ====================================== ====== ========= ============ ============ ===========
   node 2's network (node 3's)            margin gain at   HD3, worst   HD2, worst   mode 1 HD3,
                                                 20 MHz    of 16        of 16        nominal
   ====================================== ====== ========= ============ ============ ===========
   1.56 kohm (1.56), the release before   48.9   0.071     -40.7        -45.8        -40.6
   2.13 kohm (2.13)                       52.1   0.095     -40.2        -45.8        -40.2
   2.13 kohm (1.56)                       52.0   0.095     -40.2        -45.8        -40.1
   1.84 kohm (1.56)                       50.5   0.083     -40.5        -45.8        -40.3
   2.13 kohm with 5 pF across (1.56)      52.0   0.064     -41.7        -46.2        -41.7
   ====================================== ====== ========= ============ ============ ===========

   Margin in degrees at ff_cold_rchigh, the least of every loop, node 2's loop gain at 20 MHz
   there, and HD in dBc at ss_cold. The release before has its margin and gain from the crossings
   table and its HD from its CI run signoff-bessel-1406. A larger resistor also raises the loop's
   gain at 2f, and HD3 over the samples fell with it. The capacitor across the resistor leaves the
   zero and the crossover where the resistor puts them and holds node 2's gain at 20 MHz near
   that of the release before: 0.084 to 0.100 over the five corners, against 0.073 to 0.102. HD3
   then gains about 1 dB over the release before, whose cause was not traced.

   *Fix:* node 2's cmc network is 2.13 kohm with 5 pF across it, on 14 pF. In the sign-off run
   signoff-bessel-1714 (node cells extracted) the worst common-mode margin over the five corners
   goes from 51.5 to 54.0 degrees (ff_cold) and in mode 1 from 55.4 to 57.9, HD3 worst of 16 from
   -40.7 to -41.7 dBc and HD2 worst of 16 from -45.8 to -46.2 dBc (both ss_cold), and mode 1's HD3
   at ss_cold from -40.6 to -41.7 dBc; start-up, noise and supply current keep their figures. At
   ff_cold_rchigh the margin is 52.0 degrees (``signoff run signoff/crossings.toml``, 2026-12-26
   18:19 UTC), and the node cell's own loop, in ``benches/nodeloop.sp`` with the same network,
   53.4 degrees (ff_cold, ``signoff run signoff/ota_node.toml``). HD3 at the two low-supply
   crossings moves by 0.1 dB or less: -41.4 and -34.8 dBc, in mode 1 -40.2 and -34.5 dBc. The
   crossings table measures cmloop at every crossing, and ``signoff/crossings.toml`` holds the
   margin at ff_cold_rchigh.

Group delay where the supply moves gm
   *Seen:* ``make crossings`` of this release (2026-12-26 18:33 UTC, node cells extracted, mode 0)
   missed the group-delay row at three crossings: 6.04% at ss_cold_hv (code 3, 39.07 MHz), 7.82%
   at ff_cold_rchigh (code 3, 41.30 MHz) and 6.79% at ff_hot_lv (code 5, 40.87 MHz), against 6%.
   At 1.98 V the delay humps near 20 MHz (5.1% and 7.5% above its DC value) and falls away above;
   at ff_hot_lv it rises 6.8% at 40 MHz. The group-delay code had read the delay at the sweep's
   midpoints only, the last inside the band at 39.36 MHz, and reported 5.60% at ss_cold_hv.

   *Cause:* at a fixed input common mode the OTA's gm rises 7.9% from 1.62 to 1.98 V at tt (290.1
   to 313.1 uS, ``ota_ac`` with ``--at vdd``, schematic, 2026-12-26 16:18 UTC). The output
   mirror's drain sits at vcm and its diode's at vdd less Vsg, so at 1.98 V the mirror has 1.02 V
   across it against its diode's 0.66 V, and the 0.6 um
   PMOS's output conductance raises its small-signal gain 5.9%. The drivers add 1.9%, since their
   drains sit at the loads' level and the replica's at vcm (operating point of the ``ota_ac``
   deck, schematic). The terminations are kit resistors, which track the bias resistor but not
   the supply, so the ladder is damped less at 1.98 V and more at 1.62 V. The same three crossings
   at 1.8 V give 4.35, 4.82 and 4.87%, and ss_cold_hv and ff_cold_rchigh at 1.62 V give 3.90 and
   2.07% (ac, ``--at vdd``, 2026-12-26 16:18 to 16:29 UTC, node cells extracted, before the
   common-mode margin's fix, which leaves the ac figures unchanged).

   *Bench:* the group-delay code interpolates the delay at both ends of the band, so the band's
   top edge is read. The three crossings are rows of ``signoff/crossings.toml``.

   *Attempts:* ac, mode 0, node cells extracted unless stated (2026-12-26 16:22 to 16:27 UTC, the
   circuit before the common-mode margin's fix, which leaves the ac figures unchanged).

   ================================================ ========== ============== =========
   change                                           ss_cold_hv ff_cold_rchigh ff_hot_lv
   ================================================ ========== ============== =========
   none (crossings table)                           6.04       7.82           6.79
   node 1 termination 5% lower                      5.62                      7.48
   node 4 termination 5% lower                      5.18                      8.77
   none, every cell schematic                       8.31       7.08           3.05
   PMOS fingers 0.7 um, same W/L, schematic         8.00       7.50           6.46
   ================================================ ========== ============== =========

   Group delay deviation in %. More damping at either end helps 1.98 V and moves ff_hot_lv away
   by more, as the trial of both terminations on the release before the drawn cell showed (ac,
   group delay deviation in %):

   =============== ================ =========== ========== ======= =======
   terminations    ff_cold_rchigh   ss_cold_hv  ff_hot_lv  sf_hot  ff_hot
   =============== ================ =========== ========== ======= =======
   10% below 2/g   8.28             5.56        5.33       4.02    1.33
   15% below 2/g   5.31             5.22        8.01       7.86    4.38
   18% below 2/g   3.79             4.09        10.39      10.42   6.42
   20% below 2/g   2.85             3.29        12.05      12.21   8.27
   =============== ================ =========== ========== ======= =======

   Longer PMOS fingers cut the mirror's supply term and help ss_cold_hv a little, but lower the
   mirror's pole, which moves ff_cold_rchigh and ff_hot_lv away.

   *Result:* not mended. The mend is a gm that does not follow the supply: a mirror whose output
   sees its diode's voltage, which needs a cascode that 1.62 V has no headroom for (HD3 at
   ss_hot_rclow already misses from the mirrors' headroom), or terminations that track gm. As
   self-connected OTAs they would be 0.65 and 6.25 units, and a full OTA unit draws 0.36 mA at tt
   (``ota_op``), so node 1's alone would take the supply current from 5.87 mA over 6 mA. The
   three rows are listed (`Rows not met yet`_).

Planted fault hidden by the level check
   *Seen:* in the CI run signoff-bessel-1406 the planted detector-width fault was not caught: its
   hd runs at tt and ff_cold ended at 317.9 and 285.9 mVpp, the post script refused them, and a row
   with a missing value is an error, not a fail, although ss_cold read -10.1 dBc.

   *Cause:* the broken filter's gain moves with the level, so one rescaled run, and two (hand runs
   of the fault's decks: 282.3 and 274.1 mVpp), do not land within 1%.

   *Fix:* the post script prints the level error, and project rows hold every hd run within 1% of
   300 mVpp, in both configurations and modes, so HD2 and HD3 are always printed and an unset
   level fails its own row. The fault's hand runs then read HD3 -30.5 dBc at tt (5.9% off) and
   -24.6 dBc at ff_cold. The deck rescales twice at most after the short run. In the CI run before
   that, the same fault's patch did not apply at all, since its context still held the detector's
   fixed 1/1 um sizes; it was written again against the finger parameters.

Datasheet silent on the supply's drift and on the crossings
   *Seen:* the datasheet told the user to choose the code again when the temperature had moved,
   and called the five corners the ones that the rows judge.

   *Cause:* its drift figures were read from corner pairs that differ in temperature alone, and
   the sign-off run's corners were taken for the range of the rows.

   *Fix:* the ac bench at 1.62, 1.8 and 1.98 V at 27 C (``--at vdd``, and ``--at temp=27`` on
   ss_cold and ff_cold; 2026-12-26 20:46 to 20:52 UTC, node cells extracted, other blocks
   schematic) gives a rise of 6.1 to 8.6% from 1.62 to 1.98 V at a fixed code in mode 0 at tt and
   with slow transistors, 7.0 to 12.9% with fast ones, and the datasheet gives its table and says
   that the code is chosen again when the temperature or the supply has moved. The same runs
   found two cases that fail, now listed: in mode 1 at tt and 1.62 V no code lands in f2 +-6%
   (75.38 and 64.34 MHz), and with fast transistors at 1.62 V and 27 C the group delay departs
   6.01%.

Trim step wider than the -3 dB window at fast, hot, high R and C
   *Seen:* a report read 42.42 and 37.58 MHz at codes 2 and 3 at ff, 1.98 V, 85 C with high R
   and C, one code a run, so that no code lay inside 37.6 to 42.4 MHz, and put the ac bench's
   37.64 MHz down to its alter loop. Here the ac bench reads 42.49 and 37.64 MHz there, and one
   code a run gives the same to 0.0 ppm over all eight codes, both modes, the five corners and
   that crossing (96 pairs, 2026-12-27 03:12 to 03:16 UTC); ``.options reltol=1e-6`` or
   ``1e-2`` moves a figure by under 1 ppm. The row is met there by 0.04 MHz. A supply step lower,
   at 1.97 V, code 2 gives 42.44 and code 3 37.597 MHz, and no code lands inside (ac, 03:14
   UTC). The same crossing's bank step, 2.07% off its ratio in the crossings table, came from
   ``capbank_ac``'s untrimmed part, 0.45 pF against the generator's 0.709 pF.

   *Cause:* from the last code above 40 MHz to the first below it, the cutoff moves 10.3
   (sf_cold) to 13.2% (ss_hot) over the five corners and the crossings, for the 9.5% of
   capacitance that a code adds (ac, 03:17 to 03:19 UTC). At ff_hot_rchigh it moves 12.9%,
   wider than the window's 12.8%, so a die a little slower than that crossing trims to neither
   code.

   *Bench:* the row f3db_ff_hot_rchigh of ``signoff/crossings.toml`` holds the window at
   ff_hot_rchigh and at ff_hot_rchigh_1v97, the same at 1.97 V. ``tests/test_trim.py`` holds
   the ac bench's codes 2 and 3 there to one code a run within 100 ppm. ``capbank_ac`` takes the
   generator's untrimmed part, so its step is read against the ratio; at ff_hot_rchigh the worst
   step is now 0.37% off it.

   *Attempts:* the bank generator with another ratio, its cell drawn and extracted (``make
   layout``), mode 0 unless stated, 2026-12-27.

   ====================================== ====================================================
   change                                 result
   ====================================== ====================================================
   attempt 1, 1.085 a code, CN 2.07 pF    every corner and crossing trims inside, 0.47 MHz to
                                          spare at worst, and a step moves the cutoff at most
                                          11.6%; ff_cold takes code 7 at 41.75 MHz, with no
                                          half step to spare (ac, 03:20 UTC)
   attempt 2, 1.085 a code, CN 2.15 pF    every corner and crossing trims inside, 0.34 MHz to
                                          spare at worst (sf_hot), steps at most 11.8%,
                                          ff_cold code 7 at 39.81 and ss_hot code 0 at 40.48
                                          MHz; group delay 5.21, 7.71 and 6.67% at ss_cold_hv,
                                          ff_cold_rchigh and ff_hot_lv; mode 1 within 0.2%;
                                          common-mode margin 54.0 and 51.8 deg at ff_cold and
                                          ff_cold_rchigh (ac and cmloop, 03:28 to 04:38 UTC).
                                          HD2 worst of the 16 fixed seeds at ss_cold -44.77
                                          dBc, two samples above -45 (this release -46.20),
                                          out_dc 24.9 mV (15.4) (hd, 03:31 to 04:00 UTC)
   attempt 3, as 2 with the common-mode   HD2 at ss_cold -45.06 dBc on the fixed seeds; the
   stages of nodes 1 to 3 at 12, 16 and   common-mode margin at ff_cold_rchigh 49.1 deg
   16 fingers                             against 50, at nodes 2 and 3 (hd and cmloop, 04:21
                                          to 04:38 UTC)
   ====================================== ====================================================

   Attempt 2 moves no device of the OTAs, yet its HD2 changed: Magic lists the extracted node
   cell's devices in another order once the bank's sizes change (252 of its 367 device lines
   moved), and a seed's draws follow the netlist's order, so the 16 fixed seeds fall on other
   devices. Other sets of 16 seeds at ss_cold (``--seed 2`` and ``3``, hd, 04:01 to 04:20 UTC)
   give HD2 worst of 16 of -43.56 dBc on this release's cell (one sample above -45) and -44.13
   and -39.44 dBc on attempt 2's (one each). The HD2 row at ss_cold holds on the fixed seeds of
   this release's cell, not on every set of 16 dies of either cell.

   *Result:* not mended. Every change to the bank's sizes draws the node cell again and deals
   the fixed seeds anew, and the deal of attempt 2 misses the HD2 row at ss_cold that this
   release meets. The crossing's row is listed with its figure (`Rows not met yet`_).

Changes from the plan
---------------------

Where the transistors disagreed with a plan figure, the transistors won:

- g_11 and g_44 are res_high_po resistors of 2/g between the two sides of nodes 1 and 4, not
  CMFF-only OTAs (above). Both are 10% below 2/g, against the OTAs' excess phase.
- The node-1 termination is split in two halves whose midpoint is held at AC by a 10 pF MIM
  capacitor, for a linear common-mode conductance at the signal frequency. The node-4
  termination is not split (attempt 3 below).
- The filter is scaled by 1.35, against noise: the full OTA of each node is 1.35 unit OTAs of
  303 uS at tt. CN is 2.07 pF per side at code 3 in the bank generator. On the extracted node
  cell the untrimmed part is 0.66 pF per side at every node, node_cap reads 2.03 pF at code 3,
  and tt trims to code 4 at 39.1 MHz (`Drawn node cell`_).
- Each driver is four 1 um fingers, the detector's finger (above). The input OTA's drivers and
  detectors are 1.67/2 um fingers and its PMOS fingers 5.46/0.6 um, against the swing that it takes
  at low supply (HD3 at low supply with the bias current high, under `Failures and fixes`_).
- The CMFF sinks are L = 1 um, not 2 um or more (above).
- Every other PMOS finger of the OTAs is a low-threshold device of 2.73/0.6 um: low threshold for
  headroom at 1.62 V, the W/L that HD3 at ss_hot set at 2.275/0.5 um, and 0.6 um for matching
  (attempt 2 below).
- The common-mode feedback is an integrating comparison at cmc, not a proportional current
  comparison (attempt 1 below). It and the fixed feedback sinks take 1.25 I_D per full-OTA
  unit.
- Every cmc carries a res_high_po in series with a MIM capacitor, on which the comparison
  integrates: 2.6 kohm and 14 pF at node 1, 1.56 kohm and 14 pF at nodes 2 and 3, 8.7 kohm and
  3.6 pF at node 4 (resistances at tt).

Common-mode control over mismatch
---------------------------------

The release before this one met every nominal row at all five corners, but not over the 16
fixed-seed mismatch samples: HD2 reached -27.2 dBc at ss_cold, HD3 -30.6 dBc, and the node DC
common modes moved up to 111 mV from vcm. The measured decomposition of that release put 85% or
more of HD2 on the common mode at f of the four nodes, 70% of it from the PMOS load and mirror
of the writers and 22% from their detector pairs, and the node DC offsets on the CMFF detector
mirror, which the common-mode loops (DC gain 1.6 to 4.9) hardly suppressed. Three attempts
followed, each read at tt, ss_cold and ss_hot over the 16 samples with
``signoff sim signoff/bessel.toml hd --corner C --samples 16`` and the other benches as named.
Every figure is from the schematic. The release's figures are in parentheses.

Attempt 1, integrating comparison at cmc
   *Change:* in the full OTA the detector copy (two of detload's fingers) and a reference
   device at vcm (one detector finger) meet at cmc, which integrates on its network and drives
   the PMOS feedback sources. The feedback sinks are fixed, two detector fingers at vcm a side.
   fbleg and refload are gone, and the port list is unchanged. Each device repeats its
   counterpart and the sources run at detload's current density, so cmc rests at the detect
   voltage and the comparison has no systematic offset: with no tone every node sits within
   0.7 mV of vcm at ss_cold. With the tone on, the square-law detector reads Vpk^2 / (16 Vov)
   more, so the loops put the nodes 3 to 8 mV below vcm. The cmc networks were re-sized with
   cmloop at each corner's trimmed code (M11).

   *Result:* the output DC common mode stays within 16.4 mV of vcm over the samples (111 mV
   before), the inner nodes within 25.6 to 30.7 mV. HD2 worst of 16 is -40.8 (-41.5), -29.1
   (-27.2) and -43.9 (-43.5) dBc at tt, ss_cold and ss_hot, and HD3 worst of 16 -43.4 (-41.8),
   -35.4 (-30.6) and -39.5 (-38.8) dBc. The loops' DC gains are 10 to 100 over the corners, their
   gains at 20 MHz at nodes 1 and 2 stay at 0.18 to 0.22, and the worst phase margin is 63.5
   degrees at ff_cold code 7. Supply current is 5.59 mA at tt (5.83), start-up at most 0.60 us,
   noise 391.1 and 405.6 uVrms at 27 and 85 C (385.9 and 400.1).

Attempt 2, longer PMOS fingers
   *Change:* every PMOS finger of both OTAs (load, output mirror, detector load and copy, and the
   feedback copies, so that their ratios keep) went from 2.275/0.5 um to 2.73/0.6 um, the same
   W/L and so the same Vdsat. The threshold error of load against mirror falls as 1/L. The
   top-ups were set again with ``benches/blocks/node_cap.sp`` (2.073 pF a side at every node).

   *Result, alone on the release:* HD2 worst of 16 -42.3, -28.9 and -44.7 dBc at tt, ss_cold and
   ss_hot, and the common mode at f of nodes 2 and 3 at ss_cold 16.8 and 20.3 mV (20.3 and 23.5).

   *Result, with attempt 1:* HD2 worst of 16 -41.9, -30.7 and -45.1 dBc; HD3 nominal -47.6,
   -44.7 and -42.2 dBc; HD3 worst of 16 -44.6, -36.4 and -41.1 dBc; worst common mode at f on
   nodes 1 to 4 at ss_cold 13.3, 16.5, 19.5 and 8.1 mV; DC common mode worst inner and output
   23.2 and 11.5 mV at tt, 27.4 and 14.5 at ss_cold, 24.9 and 12.6 at ss_hot. Supply current 5.54
   mA at tt, noise 420.4 and 437.6 uVrms, phase margin at least 58.8 degrees (ff_cold code 7),
   group delay deviation at most 3.1% (ff_cold).

   *What limits it:*

   - A pfet_01v8 load needs 0.46 V more Vsg than the low-threshold device at the operating
     current (1.23 against 0.77 V at ss_cold, 1.14 against 0.69 V at ss_hot). That leaves the
     drivers about 70 mV above Vdsat at ss_cold and below it at ss_hot, so the device type cannot
     change at 1.62 V. pfet_01v8_hvt needs 0.08 to 0.1 V more still.
   - A longer finger lowers both the mirror pole and the OTA's output conductance, which is the
     only loss at nodes 2 and 3. With the load and mirror alone at 3.41/0.75 um ff_cold peaks to
     51.2 MHz at code 7 with 16.9% group delay deviation. Every PMOS finger at 3.185/0.7 um, with
     CN raised to 2.197 pF, passes ac and gives HD2 -30.2 dBc at ss_cold, but the lower loss
     raises the passband gain and the noise to 460.5 uVrms at 85 C, above 450.
   - The load and mirror lengthened without the detector load and copy move the CMFF residue
     (-2.7 to -0.2 uA a side over the corners against -0.28 to +0.77), because the copy no
     longer tracks the mirror's channel-length modulation. Every PMOS finger must change
     together.

Attempt 3, split termination at node 1
   *Change:* the node-1 termination (8.75 kohm at tt) is two halves of 4.37 kohm from each side
   to a midpoint, which a 10 pF MIM capacitor holds at AC. For the differential signal the
   midpoint is a virtual ground, so the termination is unchanged. For the common mode each side
   sees 4.37 kohm in series with twice the capacitor's reactance, about 150 uS at 10 MHz
   against 130 uS of node capacitance, with no DC path. Node 1's loop then lost phase at ff_cold
   code 7 (51.2 degrees), so node 1 got its own cmc resistor of 2.6 kohm, which puts the zero
   near 4.4 MHz: 63.4 degrees, with a loop gain of 0.19 at 20 MHz.

   *Result:* HD2 worst of 16 -46.0, -34.5 and -46.2 dBc at tt, ss_cold and ss_hot, so the row is
   now met at tt, ss_hot and ff_hot. Node 1's worst common mode at f at ss_cold fell from 13.3
   to 5.0 mV. HD3 nominal is -46.4, -42.0 and -41.9 dBc, and worst of 16 -43.8, -35.2 and -40.7
   dBc. The DC common modes, supply current, noise and start-up are those of attempt 2 within
   0.1 mV, 0.01 mA, 0.1 uVrms and 0.1 us.

Candidates not kept
   - *The same split at node 4* (two 480 ohm halves, 9.8 pF at the midpoint), with node 1's:
     node 4's common mode at f and 2f fell (10.9 to 5.7 mV and 13.9 to 4.7 mV at ss_cold), but
     nominal HD3 went from -43.0 to -38.0 dBc at ss_cold (-42.9 at tt), which misses the hd3 row.
     Node 4 alone gives the same -38.1 dBc, so node 4's 2f common mode had been cancelling part
     of the readers' own third-order term.
   - *A detector of four fingers*, two in parallel over two in series, with the reference and
     the feedback sinks built the same way and the CMFF sinks 8% wider for its lower current:
     four times the area, HD2 -31.1 dBc at ss_cold (-30.7 in attempt 2), but nominal HD3 -41.8
     dBc there (-44.7), because the stacked detector no longer cancels the drivers' 2f current
     and the nodes' 2f common modes doubled, and the output DC common mode reached 25.1 mV.

Analysis after the three attempts
   On the extracted cells the worst of 16 samples per corner was then -43.6 (tt), -33.1
   (ss_cold), -47.9 (ss_hot), -38.7 (ff_cold) and -53.0 dBc (ff_hot) for HD2, and HD3 worst of 16
   reached -35.5 dBc at ss_cold (`Drawn node cell`_, Rows on the extracted cell). `Common-mode admittance at
   every node`_ closes both rows.

   HD2 in a reader is Vcm / (2 Vov), where Vcm is its input's common mode at f. At
   ss_cold the drivers' Vov is about 0.27 V, so 1 mV of common mode at f gives -54.6 dBc, and
   -45 dBc leaves about 3 mV a node with two or three nodes adding (review finding M7). The
   worst samples at ss_cold still carry 15.8 mV at node 2 and 19.3 mV at node 3, 14 to 16 dB
   above that. Three ways to close it were measured or bounded:

   - *Matching.* The common mode at f at nodes 2 and 3 comes from every writer's threshold
     mismatch (the PMOS load and mirror about two thirds of the variance after attempt 2, the
     detector pair a fifth, the drivers the rest), so every term must shrink about six times
     in sigma. For the PMOS that takes about six times the length, where 0.75 um already broke
     the ac rows (attempt 2); the regular-threshold device has no headroom at 1.62 V. For the
     drivers and detectors it takes about 36 times the gate area, whose capacitance at node 3
     alone would exceed the node's whole capacitance.
   - *Driver Vov.* HD2 per mV falls as 1/Vov, but at the gm that the constant-gm bias holds the
     drivers' current grows with Vov. Twice the Vov at ss_cold (6 dB) costs about twice the
     drivers' current, near 10 mA at tt against the 6 mA limit.
   - *Common-mode admittance at 10 MHz.* Nodes 1 and 4 can take a linear conductance from their
     terminations: node 1 has it (attempt 3), node 4 loses 5 dB of nominal HD3 with it
     (candidates not kept). Nodes 2 and 3 have no termination, and their only common-mode
     admittance beyond the node capacitance is the detector loop, which must keep a gain near
     0.2 at 20 MHz, because its square-law detector writes the common mode at 2f behind HD3
     (review finding M8).

   ss_cold is the worst corner because the constant-gm bias holds gm while the current falls to
   about 60% of tt, which raises every device's gm/Id and so the conversion, and because the
   drivers' Vov is lowest there.

Drawn node cell
---------------

The node cell is drawn as three Magic Tcl scripts under ``layout/``: ``capbank.tcl`` and
``ota_full.tcl`` place the kit's generated devices (``magic::gencell``) and wire them with straight
metal runs and the kit's via procedures, and ``ota_node.tcl`` places the bank below the OTA and
joins them. ``make layout`` runs Magic on the three in an emptied ``build/layout/``, because Magic
loads any stale .mag file that it finds there. The cell was 77.0 by 139.7 um (10,756 um2, the area
figure of ``signoff run signoff/ota_node.toml``) when first drawn; with the bank's return to q
(`Common-mode admittance at every node`_) it was 77.0 by 137.8 um (10,609 um2), and with the
mode's units and gates (`Second cutoff`_) it is 79.4 by 150.9 um (11,980 um2, the same figure of
this release's ``signoff run signoff/ota_node.toml``); ``doc/ota_node_layout.png`` shows it. The bank reads its sizes from
``cells/capbank.spice``, so the drawing follows the generator. Each node's cmc network and top-up
pair stay in the filter, since they differ from node to node.

The matching follows the HD2 decomposition, in which the writers' PMOS load and mirror are the
largest term and the drivers and detectors the next. Every finger is its own device, D is a
dummy tied to its rail, and the p half of each row is the mirror image of the n half:

============================== =============================================================
group                          pattern
============================== =============================================================
drivers and detector           D A B B A a b B A A B D (A drvp, B drvn, a detp, b detn)
CMFF sinks                     D P N N P S S N P P N D (P sinkp, N sinkn, S sinkleg)
feedback sinks, reference      D P R N D over D N D P D, a cross quad (R xref)
loads and mirrors, two rows    D L M M L M L L M D, then its mirror for the n side
detector loads and copies      D C L F L C C L F L C D (L detload, C detcopy, F fbcopy)
feedback sources               D A B B A B A A B D (A fbsrcp, B fbsrcn)
capacitor bank                 side p left, side n right as mirror images, decoder on the
                               centre line, enable lines straight out to both sides; every
                               bottom plate on a metal4 q strap joined across the bottom,
                               the sensing pair inside the bases with m on the centre line,
                               vss on metal2
============================== =============================================================

Where p and n fingers interleave in one row, their metal2 tracks change halves through a crossover
on the centre line; its p jumper runs on metal3 and its mirror on metal4, the only difference
between the two sides. ``signoff extract signoff/ota_node.toml ota_node`` gave these wiring
capacitances on the first drawing, before the bank returned to q, each the total to every other net:
inp and inn 104.5 and 104.6 fF (49.6 fF of each to vss), outp and outn 30.1 and 30.0 fF, cmp and cmn
20.3 and 20.4 fF, cmc 34.8 fF and vcm 29.2 fF. The nominal HD2 of the filter on the extracted cells
is -110.6 dBc at ss_cold (hd).

Layout failures and fixes
   - *inp open in LVS.* The top cell's metal4 run from the OTA's input to the bank stopped
     0.3 um short of its via3 on the p side, where the n side's mirror covered it; DRC flagged
     the via's lone metal4 under the minimum area. The run is now drawn from the via's far side.
   - *Metal3 minimum area.* A via2 under a via3 on the OTA's vss edge straps leaves a metal3 pad
     of 0.32 um: a 0.6 um metal3 pad is drawn there.
   - *Base MIM not square.* After the bank was regenerated (below), the generator snapped its w
     and l apart (20.44 by 20.43 um), and the bank script, which had taken one side for both,
     stopped. It now takes w and l from the netlist.
   - *The nodeloop loads judged as blocks.* The first ``signoff/ota_node.toml`` listed ota_cmff
     and bias as cells, and its spec check then counted the row as schematic, because those have
     no layout. They are the bench's own loads and are included by the deck; the configuration
     lists only the node cell and its two parts.

-3 dB frequency at ss_hot on the extracted cell
   The extracted cell added 142 fF a side at every node (its input wiring, mostly in the bank, and
   cmp and cmn, which close on the node) and 77 fF more at nodes 2 and 3, which take the output
   wiring of two node cells each. ``benches/blocks/node_cap.sp`` read 2214.7, 2292.0, 2292.8 and
   2215.1 fF at code 3, and ss_hot trimmed to 37.64 MHz at code 0, 0.04 MHz inside the limit
   (ac). Two changes mended it:

   - The bank generator's untrimmed part rose from 0.486 to 0.628 pF, the figure of node_cap on
     the extracted cell, which shrank the base MIM from 22.44 to 20.81 um, and the top-ups of
     nodes 2 and 3 lost 77 fF each (11.19 and 6.12 um). node_cap then read 2066.5 to 2067.0 fF
     at all four nodes, and ss_hot trimmed to 38.00 MHz at code 1, tt to 38.38 MHz at code 4.
   - The -3 dB frequency moves 11 to 15% per code (23% between codes 0 and 1 at ff_cold), more
     than the 9.5% of capacitance per step, so a trimmed corner can sit almost half a step away.
     31 fF more in the untrimmed part (0.659 pF, base MIM 20.44 by 20.43 um) lifts the whole map
     by about 1.5%, and the trimmed figures become 39.06 (tt, code 4), 40.97 (ss_cold, code 1),
     38.92 (ss_hot, code 1), 39.97 (ff_cold, code 7) and 40.44 MHz (ff_hot, code 6).

   The second change costs noise at 85 C, where tt now trims to code 3: 448.6 uVrms against the
   450 uVrms limit (437.5 on the schematic cell). The row is met with
   0.3% to spare. Without the second change ss_hot kept 1% to spare on the -3 dB frequency.

MIM capacitors in the extraction
   Magic's extraction of a lone 22.44 um MIM gives 44.8 fF of wiring capacitance between its
   plates beside the device's 1.02 pF, about 0.09 fF/um2, which is the metal4-to-metal3 coupling
   over the plate. The top plate lies between those two metals, so this is probably counted
   twice. It makes the extracted nodes about 2% heavier than drawn, which the trim takes up. It
   was seen on that one extraction and not checked further.

Rows on the extracted cell
   The whole ``signoff run signoff/bessel.toml`` of the release that first drew the cell, with the
   four node cells extracted and the CMFF OTAs, terminations and bias schematic, against the schematic run of the
   release before it:

   ============================ ============================== ==============================
   row                          schematic cell                 extracted cell
   ============================ ============================== ==============================
   -3 dB frequency, trimmed     39.01 to 41.84 MHz             38.92 to 40.97 MHz
   untrimmed (code 3)           29.1 to 61.5 MHz               30.7 to 65.7 MHz
   group delay deviation        3.12% (ff_cold)                2.98% (ff_hot)
   HD3, nominal                 -41.9 dBc (ss_hot)             -41.5 dBc (ss_hot)
   HD2, worst of 16             -34.5 dBc (ss_cold)            -33.1 dBc (ss_cold)
   HD3, worst of 16             -35.2 dBc (ss_cold)            -35.5 dBc (ss_cold)
   output DC common mode        14.5 mV (ss_cold)              19.4 mV (ss_cold)
   CM phase margin (cmloop)     63.4 deg (ff_cold, node 1)     63.2 deg (ff_cold, node 1)
   node cell alone (nodeloop)   63.3 deg (ff_cold)             63.1 deg (ff_cold)
   noise, 27 and 85 C           420.4 and 437.5 uVrms          416.6 and 448.6 uVrms
   supply current               5.54 mA                        5.54 mA
   start-up                     0.65 us (ss_hot)               0.65 us (ss_hot)
   function, every corner       -34.4 dB (ss_cold)             -36.1 dB (ss_cold)
   ============================ ============================== ==============================

   The mismatch rows are new draws: the extracted netlist gives each drawn finger its own
   mismatch draw where the schematic gave each multi-finger device one, so the same seeds pick
   other dies of the same spread. HD2 worst of 16 per corner is now -43.6 (tt), -33.1 (ss_cold),
   -47.9 (ss_hot), -38.7 (ff_cold) and -53.0 dBc (ff_hot), 13 of the 80 samples outside the
   limit; HD3 worst of 16 is -43.2, -35.5, -40.8, -41.5 and -47.4 dBc, 8 samples outside, all
   at ss_cold. The nodeloop row of ``signoff/ota_node.toml`` reads 68.4 (tt), 71.1 (ss_cold),
   73.7 (ss_hot), 63.1 (ff_cold) and 67.6 deg (ff_hot), from the whole run of that
   configuration, against 69.5, 71.7, 74.4, 63.3 and 67.7 deg on the schematic cell
   (``signoff sim signoff/ota_node.toml nodeloop --schematic``).

Common-mode admittance at every node
------------------------------------

The release with the drawn node cell met every nominal row at the five corners, but not over
the 16 fixed-seed samples: HD2 worst of 16 was -33.1 dBc at ss_cold, -38.7 at ff_cold and -43.6
at tt, and HD3 -35.5 dBc at ss_cold (`Drawn node cell`_, Rows on the extracted cell). An ideal common-mode-only
conductance of 0.6 mS a side at every node, AC only, in a bench copy of the hd deck, had given
-46.1 dBc HD2 and -40.0 dBc HD3 over the ss_cold samples on that release, and nodes 2 and 3
alone -37.2 dBc, so every node needs one.

The loop
   The bank's base and unit MIM capacitors of both sides return to a point q instead of vss
   (``scripts/capbank.py``). For the differential signal q carries no current, so the
   differential capacitance and the trim are unchanged. A sensing pair of 150 fF split from each
   base returns to a point m, and one inverting stage (``cells/cmamp.spice``) drives q from m.
   Above the stage's pole at q the bank then carries a common-mode conductance of about k gm / 2
   a side, with k = 2 Cs / (2 Cs + Cm) near 0.85. It was chosen over other linear loops because
   it adds no node capacitance (the injection capacitors are the bank's own, and the sensing pair
   is taken from the base, so the untrimmed part keeps its 0.659 pF), because its noise reaches
   both sides of a node through equal capacitors and so stays common mode, because it senses
   the node's common mode linearly and so writes no 2f term as the square-law detector does
   (review finding M8), and because the same return works in a mode with half the capacitance.
   The inherent detector keeps the CMFF and the integrating DC loop.

   The stage is a cascoded NMOS input (3.4/0.25 um fingers in weak inversion, gm/Id 19 at tt and 22
   at ss_cold) with a PMOS current-source load (pfet_01v8_lvt 7.5/1 um). A back-to-back PMOS
   pseudo-resistor from q to m makes the input a diode at DC, so the input takes exactly the load's
   current and q and m need no other bias. The bias block gains a Vgs / R reference (one input
   finger across 100 kohm of res_high_po), whose current falls only to 0.82 of tt at ss_cold, where
   the stages' gm/Id rises, so their gm nearly holds where the node common mode needs it; it also
   sets the cascode gate and the load bias, and has its own start-up leg. A stage takes 7.4 uA a
   finger at tt and 5.7 uA at ss_cold (``benches/blocks/bias_op.sp``, ten fingers).

   The loop was first read at one node: a bench copy of the filter with an AC current into both
   sides of node 2 gave the node's common-mode admittance, about 0.64 to 0.69 mS a side from 10 to
   20 MHz at code 0 and tt with eleven fingers, with no resonance (attempt 1 below had a negative
   real part from 10 to 16 MHz). The stages' loop margins come from cmloop and nodeloop, their
   current from ``benches/blocks/bias_op.sp`` and the startup bench, and their noise from the noise
   bench, all in the result below.

   The bank's layout returns every bottom plate to a metal4 q strap and puts the sensing pair inside
   the bases, with m on the centre line (`Drawn node cell`_, the capacitor bank's row of the table).
   ``signoff run signoff/ota_node.toml`` of that release gave zero DRC errors and an LVS match of
   128 devices and 15 ports. The stage and the bias stay schematic, outside the node cell.

Attempts
   Each attempt was read with ``signoff sim signoff/bessel.toml hd --corner ss_cold --samples
   16`` on the schematic node cell, the corner where the rows missed most, with supply current
   from the startup bench at tt. Attempts 2 to 4 were read for HD2 at ss_cold and current at tt
   only, and each was replaced before a fuller reading: their HD3, DC common mode and noise, and
   their figures at tt and ss_hot, were not run. The kept design was read at every corner.

   1. *Inverter stage through a coupling capacitor, PMOS diode bias of q through 200 kohm.* The
      node's common-mode admittance, read with an AC current into both sides of one node of a
      bench copy of the filter, had a negative real part from 10 to 16 MHz: the coupling
      capacitor, the diode's resistance and q's capacitance made a second pole and a resonance,
      and the sensing divider gave k of only 0.28 against the gate load. Dropped before an hd
      run.
   2. *Complementary stage through a coupling capacitor, q held by 40 kohm to a decoupled vq.*
      HD2 worst of 16 -42.0 dBc at ss_cold, and -42.4 with the stage's current doubled at nodes
      2 and 3; the coupling capacitor on the PMOS gate loaded m with about 100 fF.
   3. *NMOS input alone, PMOS current-source load at L = 1 um, bias from the main core.* HD2
      -45.07 dBc at ss_cold at 5.93 mA. The stage's gm followed the main core's current, which
      falls to 59% of tt at ss_cold.
   4. *A weak-inversion beta-multiplier for the stages.* HD2 -46.0 dBc at ss_cold at 5.98 mA,
      with q held by R_q from a decoupled vq. Cascoding the input, to keep its Miller load off
      m, then showed q moving 0.3 to 0.6 V over the samples: two current sources faced each
      other at q, the load and the input, and their mismatch (about 14% at ss_cold with
      single-finger references) had only R_q against it; vq itself rose when a stage pushed more
      than 7 uA into it.

   The kept design replaces R_q with the pseudo-resistor diode and the beta-multiplier with the
   Vgs / R reference. Removing R_q (80 kohm) also raised the conductance that a node sees at 10
   MHz from about 0.39 to 0.66 mS a side (a bench copy of the filter with an AC current into
   both sides of node 2, code 0, tt), since R_q had carried the stage's own current away from
   the bank. With ten, eleven, eleven and ten fingers the schematic gave HD2 -44.5 dBc worst of
   16 at ss_cold and HD3 worst of 16 -42.6 dBc; with the node cells extracted HD2 -47.2 dBc and
   HD3 -39.6 dBc (2 of 16 outside), nominal HD3 -43.1 dBc.

   The fingers were then shared out again at about the same current (40 to 42 fingers),
   extracted cells, ss_cold, 16 samples (HD2 worst, HD3 nominal, HD3 worst):

   ================ ============ ============ ============
   fingers, node    HD2          HD3          HD3 worst
   1, 2, 3, 4       dBc          dBc          dBc
   ================ ============ ============ ============
   10 11 11 10      -47.2        -43.1        -39.6
   9 11 11 11       -47.2        (not read)   -39.5
   10 11 11 8       -47.2        -43.5        -39.9
   10 12 12 8       -47.5        -43.7        -40.1
   10 12 12 6       -47.6        -44.3        -40.5
   10 13 13 6       -47.8        -44.5        -40.7
   8 14 14 6        -48.3        -44.5        -40.8
   10 13 13 4       -47.9        -45.3        -41.1
   ================ ============ ============ ============

   Fewer fingers at node 4 raise its common mode at 2f, which cancels part of the readers' own
   third-order term, as node 4's split termination had shown the other way round (Candidates
   not kept, above); the fingers taken from node 4 do more at nodes 2 and 3, which have no
   termination.

Result
   The whole ``signoff run signoff/bessel.toml`` of the release before the mode
   (signoff-bessel-1522), node cells extracted, the stages, bias, CMFF OTAs and terminations schematic (worst of 16 samples where a row has
   samples; the release before the stages in parentheses):

   ====================== ========== ========== ========== ========== ==========
   figure                 tt         ss_cold    ss_hot     ff_cold    ff_hot
   ====================== ========== ========== ========== ========== ==========
   HD2 worst of 16, dBc   -55.7      -47.9      -51.2      -56.1      -59.3
                          (-43.6)    (-33.1)    (-47.9)    (-38.7)    (-53.0)
   HD3 nominal, dBc       -49.8      -45.3      -44.6      -51.4      -51.1
                          (-45.9)    (-41.7)    (-41.5)
   HD3 worst of 16, dBc   -48.0      -41.1      -43.7      -48.6      -50.6
                          (-43.2)    (-35.5)    (-40.8)    (-41.5)    (-47.4)
   output DC CM, mV       11.5       12.5       12.5       9.8        14.9
   inner DC CM, mV        27.5       31.1       29.2       26.6       25.1
   CM phase margin, deg   56.9       53.4       61.3       52.8       64.1
   start-up, us           0.52       0.57       0.64       0.49       0.45
   ====================== ========== ========== ========== ========== ==========

   Supply current is 5.88 mA at tt (5.54 before; limit 6, design target 5.9), and noise 416.5
   and 448.5 uVrms at 27 and 85 C (416.6 and 448.6). The worst common mode at f over the
   samples at ss_cold is 2.5, 2.5, 3.0 and 5.4 mV at nodes 1 to 4 (up to 19.3 mV at node 3
   before). The inner nodes' DC common mode, no row, moved from 27.0 to 31.1 mV worst at
   ss_cold: the stages hold each node's common mode at 10 MHz, not at DC, where the detector's
   integrating loop still sets it.

   The detector loops lost margin with the stages in place: the worst is 52.8 degrees at
   ff_cold, node 2 (63.2 before), 2.8 degrees above the row. The stages lower each node's
   common-mode impedance, so the detector loops' gain at 20 MHz at nodes 1 to 3 fell from 0.18
   to 0.22 to 0.07 to 0.12 (cmloop, five corners); the run does not separate why the phase at
   the crossover fell with it, and the cmc networks were not sized again. The stages' own
   loops keep 75.4 degrees or more (ss_cold, node 3), and node 4's stage, with four fingers,
   peaks at a loop gain of 0.48 to 0.71 and never reaches one.

Failures and fixes of the loop
   - *Stage reference stuck off at tt.* The Vgs / R reference has a zero-current state, and its
     first start-up leg clamped the follower's gate, so the startup bench stayed there at tt.
     XS9 now lifts the follower's drain from a weak always-on pull-up until XS8 sees the
     reference's current, and the startup bench settles at every corner. A copy of the final
     bias without XS9 also starts at tt (startup bench, 0.52 us), since the clamp is gone; the
     leg was kept, and the other corners were not run without it. The startup bench now also
     reads the stages' reference, which must settle with the main bias and hold more than 0.3 V
     on its resistor (one input finger's Vgs, 0.71 V at tt) at the end of both ramps.
   - *Reference out of headroom at ss_cold.* The reference's follower and PMOS mirror left its
     input finger in triode at 1.62 V and -40 C; a low-threshold follower of eight fingers and
     PMOS mirror fingers of 8/1 um, three each, give it room.
   - *q at the rails on some samples.* Attempt 4 above; fixed by the diode-connected input.
   - *The loop's margin.* cmloop and nodeloop open each stage's loop at q as well as the
     detector loop at each feedback output, and pm_deg is the worst of all. A stage loop whose
     gain never reaches one prints its peak gain in place of a margin.

Degeneration
   PMOS source degeneration (review findings N2 and N5) was not tried: HD2 is met at every
   corner without it, and it would have cost output conductance at nodes 2 and 3 and with it the
   noise at 85 C and the group delay at the cold fast crossings.

Second cutoff
-------------

A static mode pin selects a second, faster cutoff f2 with the same trim pins: mode = 0 keeps
the 40 MHz response and its rows, mode = 1 gives f2 = 70 MHz (aim 80 MHz, at least 60 MHz). The
bank of this release is the second of two drawn versions. The first returned the mode-0 share of
the base to q through an NMOS switch and cost mode 0 about 2 dB of HD3 at ss_cold; the second puts
that share behind a node-side transmission gate and gives mode 0 its rows back at every corner.
Its sign-off run (``signoff run signoff/bessel.toml``, 2026-12-25 22:46 UTC, run
signoff-bessel-2246, node cells extracted, other blocks schematic; the figures below are from it
unless they name another) meets every row of mode 0 and
the mode-1 rows of cutoff, HD3, common-mode phase margin, noise, supply current and mode change;
mode 1 misses its group delay and its HD2 over the samples at ss_cold, which stand in
``signoff/pending`` with their figures.

Excess phase
   Each OTA's non-dominant pole is its mirror node. ``benches/blocks/ota_ac.sp`` (schematic OTA,
   biased at 302 uS by the replica; ``signoff sim signoff/bessel.toml ota_ac``, 2026-12-25 17:51
   UTC) gives:

   ========= =================== ================ ================ ======================
   corner    full OTA pole, MHz  phase, 40 MHz    phase, 80 MHz    4.28-unit CMFF pole, MHz
   ========= =================== ================ ================ ======================
   tt        468                 -4.9 deg         -9.7 deg         521
   ss_cold   522                 -4.4 deg         -8.7 deg         633
   ss_hot    500                 -4.6 deg         -9.1 deg         559
   ff_cold   457                 -5.0 deg         -10.0 deg        517
   ff_hot    446                 -5.1 deg         -10.2 deg        469
   ========= =================== ================ ================ ======================

   A scratch copy of the filter whose bank was an ideal capacitor pair beside the sensing pair
   (schematic, run 2026-12-25 18:17 UTC, not kept in the project) shows what that allows. The response keeps its shape,
   the group delay within about 6% of its DC value up to the -3 dB point, up to about 88 MHz at
   tt, 82 at ss_hot, 95 at ff_cold and 73 MHz at ff_hot. Beyond that the delay departs by 14 to 53%
   and the -3 dB point runs away (tt: 88 to 108 MHz for 0.1 pF less). Near 80 MHz the cutoff goes
   as C^-1.7 at every corner, near 70 MHz as C^-1.2 (ss_cold) to C^-1.6 (tt). The corners need
   0.94 (ss_cold) to 1.49 pF a side for 80 MHz, and 1.06 to 1.67 pF for 70 MHz (schematic totals).

   In mode 1 the node keeps its untrimmed 0.709 pF, the sensing pair's 0.15 pF and about 0.13 pF
   of off gates and switches, so code 0 cannot go below about 1.0 pF. 80 MHz is then out of reach
   at the slow corners, and f2 was set to 70 MHz, with less capacitance and a step of its own
   (1.099 per code against 1.095, since the cutoff goes as about C^-1.5 there). Compensation of the
   excess phase was tried as the attempts below; none was kept.

The first two-mode bank
   The thermometer lines gain the mode: a_k = en_k and not mode drives the transmission-gate units
   of mode 0, and b_k = en_k and mode drives seven mode-1 units, each a MIM to a bottom-plate node
   with an NMOS switch to q. The base is split into a part for both modes and a mode-0 share of
   554 fF whose bottom plate returns to q through an NMOS switch on mode_b. q sits at 0.68 to 0.76
   V, so the switches carry no signal swing and an NMOS alone is on; a node-side gate for the share
   would have added about 78 fF of off junction to mode 1 (review finding N4). The drawn node cell
   grew to 12,195 um2 against 10,609 (DRC clean, LVS matched). In its sign-off run
   (``signoff run signoff/bessel.toml`` on the branch, 2026-12-25 19:17 UTC, node cells extracted,
   stopped in its fault stage) mode 1 met its -3 dB frequency at all five corners (66.7 to 71.5
   MHz), its nominal HD3 (-40.3 dBc worst, ss_cold), noise (537.5 and 591.9 uVrms against 595.3),
   supply current (5.88 mA) and the mode change with a tone running (back within 30 mV in 12 ns at
   most). It missed its group delay (13.0% at ff_hot, 11.5% at ss_hot, 7.7% at tt) and its HD2
   over the samples at ss_cold (-44.4 dBc). Mode 0 missed HD2 (-44.2 dBc, ss_cold sample 13) and
   HD3 (-38.5 dBc, sample 10) over the samples at ss_cold, against -47.9 and -41.1 in this
   release; its nominal HD3 there fell from -45.3 to -43.4 dBc.

Attempts at mode 0's HD3 with the two-mode bank
   Nominal HD3 at ss_cold in mode 0 (``signoff sim signoff/bessel.toml hd --schematic --corner
   ss_cold --samples 0`` on copies of the branch, 2026-12-25 20:19 to 21:07 UTC), against -46.88
   dBc for the bank before the mode in the same run form:

   ================================================================ ==========
   change                                                           HD3, dBc
   ================================================================ ==========
   two-mode bank as drawn                                           -45.02
   1 Gohm from each floating bottom plate to q                      -45.05
   mode-1 units removed                                             -45.17
   share switch 10, 34 and 300 um wide (70 um drawn)                -44.42, -45.16, -44.49
   share switch without its junctions                               -45.03
   10 pF on mode_b, or a ten times stronger mode inverter           -45.02
   common-mode stage fingers 16/16/16/5 (10/13/13/4)                -45.23
   node 4's stage at 2 or 8 fingers                                 -45.45, -44.07
   low-threshold stage inputs, q at 0.66 V in place of 0.76 V       -44.74
   share switch replaced by an ideal 100 ohm resistor               -46.70
   share switch replaced by a short                                 -46.71
   node-side transmission gate for the share, calibrated            -49.72
   ================================================================ ==========

   The node common mode at 2f rose with the switch (node 2: 0.84 to 1.41 mV) and fell back with
   the resistor or the short. So the loss is the switch's channel between the bank and q, not its
   resistance, its junctions or its gate line. A transmission gate on the node side, as the
   units have, calibrated by ``scripts/capbank.py`` (PMOS 68.3 um, NMOS 17.1 um, 257 fF of MIM,
   the rest of the share in the gate) brings the node common mode at 2f back (0.82 mV at node
   2) and trims to the same code 2, with cutoffs of 24.5 to 52.4 MHz over the codes. Its HD3 is
   -49.72 dBc in mode 0 and -41.5 dBc in mode 1 there, on the schematic at one corner without
   mismatch; a hand-sized gate without calibration gave -51.03 dBc. It costs mode 1 the gate's
   off junction, about 35 fF a side. Drawn again (11,980 um2, 205 devices, DRC clean, LVS
   matched) and run at ss_cold over the 16 samples on the extracted cell (``signoff sim
   signoff/bessel.toml hd --corner ss_cold --samples 16`` on the branch, 2026-12-25 21:36 UTC),
   mode 0 meets its rows there again: nominal HD3 -48.6 dBc, HD2 -45.4 dBc and HD3 -41.1 dBc
   worst of 16, output DC common mode 15.2 mV, against -45.3, -47.9, -41.1 and 14.9 in this
   release. HD2 keeps only 0.4 dB. Mode 1 meets its nominal HD3 (-40.5 dBc) and misses HD2 over
   the samples (-41.9 dBc, 4 of 16 outside). The other corners, the mode-1 trim and CI are not
   run on it; it is the next attempt.

The bank with the mode
   The base share of mode 0 sits behind a node-side transmission gate (PMOS 68.3 um on mode,
   NMOS 17.1 um on mode_b, both low threshold, 257 fF of MIM to q; the gate's own capacitance
   makes up the rest of the 554 fF), the units of mode 0 behind their own gates on a_k and those
   of mode 1 behind NMOS bottom-plate switches on b_k. The node cell is 11,980 um2 with 205
   devices; ``signoff run signoff/ota_node.toml`` of the mode's release (2026-12-26 00:35 UTC) gives no
   DRC violation, an LVS match of 205 devices and 16 ports, and the node cell's own common-mode
   phase margin 50.9 degrees worst (ff_cold, mode 0), against 52.3 before the mode. Mode 0's figures move a little against the release before
   the mode (run signoff-bessel-1522), every row still met:

   ============================================ ================ ================
   figure                                       before the mode  with the mode
   ============================================ ================ ================
   -3 dB frequency after trim, MHz              38.82 to 40.86   38.22 to 39.74
   group delay deviation, worst, %              2.98 (ff_hot)    3.88 (ss_cold)
   HD3 nominal, worst, dBc                      -44.6 (ss_hot)   -44.6 (ss_hot)
   HD2 worst of 16, dBc                         -47.9 (ss_cold)  -45.4 (ss_cold)
   HD3 worst of 16, dBc                         -41.1 (ss_cold)  -41.1 (ss_cold)
   output DC common mode worst of 16, mV        14.9 (ff_hot)    15.2 (ss_cold)
   common-mode phase margin, deg                52.8 (ff_cold)   51.5 (ff_cold)
   noise at 27 and 85 C, uVrms                  416.5, 448.5     415.1, 446.1
   supply current at tt, mA                     5.88             5.88
   ============================================ ================ ================

   ss_cold now trims to code 2 at 38.22 MHz, since code 1 gives 42.61 MHz, just above the
   window. Its cutoff at a given code is 4.3% above the release before the mode, while tt, ss_hot
   and ff_cold moved by less than 1%. The likely cause is the gate's own capacitance, which makes
   up half of the share and is calibrated at tt; that was not measured. HD2 over the samples at
   ss_cold keeps only 0.4 dB.

   Mode 1 in the same run, at each corner's best code:

   ========= ====== ========== =========== ============ ===================== ==================
   corner    code   f3db, MHz  group delay HD3, dBc     HD2 worst of 16, dBc  cm phase margin
   ========= ====== ========== =========== ============ ===================== ==================
   tt        4      66.90      7.70 %      -45.7                              58.9 deg
   ss_cold   1      69.54      1.70 %      -40.6        -41.9 (4 of 16 out)   59.8 deg
   ss_hot    1      69.48      11.45 %     -42.3                              65.8 deg
   ff_cold   7      67.59      3.46 %      -46.0        -50.5                 55.4 deg
   ff_hot    6      71.61      13.01 %     -49.1                              65.9 deg
   ========= ====== ========== =========== ============ ===================== ==================

   Noise from 1 kHz to 175 MHz is 538.1 uVrms at 27 C and 592.4 uVrms at 85 C against 595.3
   (450 x sqrt(70 / 40)); the supply current at tt is 5.88 mA, as in mode 0, since the mode
   moves only capacitance. After the mode pin changes with a 10 MHz tone running at code 7, the
   output common mode is back within 30 mV of vcm in 8 to 12 ns at every corner. The model's HD3
   in mode 1 at tt is 2.11 dB from the transistors' (stretch bar 3 dB). The release's CI run
   (signoff-bessel-0145, 2026-12-26 01:45 UTC, with the hd step at 0.6 ns and KLU in the loop
   benches, below) reads each row's worst figure within 0.025 dB of these, every HD figure above
   -55 dBc within 0.03 dB, and every other figure the same to 0.01; the datasheet and the README
   quote that run.

The mode-1 trim map
   The cutoff of every code in mode 1, same run (MHz):

   ========= ====== ====== ====== ====== ====== ====== ====== ======
   corner    0      1      2      3      4      5      6      7
   ========= ====== ====== ====== ====== ====== ====== ====== ======
   tt        137.0  116.2  95.6   79.0   66.9   57.7   50.3   44.2
   ss_cold   84.6   69.5   58.9   50.9   44.4   39.2   34.7   30.9
   ss_hot    84.2   69.5   58.6   50.4   43.8   38.4   33.9   30.0
   ff_cold   203.7  184.0  163.1  140.5  115.0  92.9   78.2   67.6
   ff_hot    168.6  150.7  132.5  114.7  98.0   83.5   71.6   62.1
   ========= ====== ====== ====== ====== ====== ====== ====== ======

   Every corner trims inside 65.8 to 74.2 MHz. The capacitance steps by 1.099 a code, but near
   70 MHz the cutoff goes as C^-1.6, so one code moves it by 15 to 21%, more than the 12.7% width
   of the window; the corners land inside it, and a die between them may land up to half a step
   outside. The untrimmed spread (code 3: 50.4 to 140.5 MHz, a ratio of 2.8) needs seven steps of
   about 1.16 to cover, so a finer step would leave corners out of reach with three bits.
   ff_cold takes the end code 7 at 67.6 MHz, 3.4% below f2, where half a step was asked; more
   capacitance in every code would give it that spare but put the slow corners between codes 0
   and 1 (84 and 69.5 MHz, 21% apart), outside the window. It stays listed in ``signoff/pending``
   (mode1-trim-spare). A mend is a non-geometric mode-1 step, finer near the slow corners' codes,
   or a fourth bit; neither is tried.

HD2 in mode 1
   HD2 over the 16 samples misses at ss_cold (-41.9 dBc, sample 10; 4 of 16 above -45) and meets
   at ff_cold (-50.5 dBc). In that sample the node common modes at the tone are 1.1 to 1.6 times
   those of mode 0 (node 2: 2.98 against 1.86 mV) and at twice the tone 1.6 to 3.5 times (node 3:
   6.04 against 2.11 mV), and nominal HD3 at ss_cold is 8 dB worse than mode 0's (-40.6 against
   -48.6 dBc). Twice the tone is 35 MHz in mode 1 against 20 MHz, where the common-mode stages
   were sized; more common-mode admittance at 35 MHz is the likely mend.

   Attempt 1: the common-mode stages 30% stronger, fingers 13, 17, 17 and 5 in place of 10, 13,
   13 and 4 (``signoff sim signoff/bessel.toml hd --corner ss_cold --samples 16`` on a copy,
   2026-12-26 00:24 UTC, node cells extracted). HD2 in mode 1 moved from -41.9 to -42.5 dBc
   (3 of 16 outside), still 2.5 dB short; mode 0 gained 0.8 dB of HD2 (-46.2 dBc) and 0.5 dB of
   HD3 over the samples (-41.6 dBc). It costs 0.10 mA (5.98 mA at tt, limit 6) and takes mode 0's
   common-mode phase margin at ff_cold to 47.5 degrees, under the 50 of the row (node 2; mode
   1 50.8), same copy, startup at tt and cmloop at ff_cold. It was not taken: it breaks a row of
   mode 0 and does not meet the mode-1 row. No second or third attempt has been made; the row stays in ``signoff/pending``.

Attempts at the group delay in mode 1
   From ``signoff sim signoff/bessel.toml ac --at mode=1`` on copies of the branch with the trial
   cell extracted (2026-12-25 19:07 to 19:20 UTC), largest departure over 1 MHz to f2:

   - A lead zero in the mode-1 units, their switches sized for 1.1, 0.3 and 0.15 GHz: 13.0,
     11.6 and 10.1% at ff_hot, while the slow corners' switches, weakest there, moved ss_cold
     out of the trim window.
   - Terminations with 15% and 30% more conductance in mode 1: the slow corners' delay departs by
     16 to 41%.
   - Terminations at 2/g and 5% below it in mode 1: the hot corners mend (ff_hot 4.6, ss_hot 3.1,
     tt 4.7%), but ff_cold rises to 7.8%; at 5% below, 5.7 (ff_cold) and 8.6% (ff_hot). As at
     the crossings of mode 0, no fixed termination serves both ends.
   - f2 = 60 or 65 MHz, read from the same trim maps: 8.4 and 10.4% at ff_hot.

Failures and fixes of the second cutoff
   - *Mode switches sized at the wrong q.* Sized with q at 0.55 V, the switches met q at 0.76 V
     at ss_cold, where body effect leaves them barely on: zeros of 0.05 to 0.38 GHz, and mode 0's
     group delay at ss_cold code 0 drooped to 9.9% (schematic). The bank's benches now hold q at
     its filter level.
   - *Mode 0 slower.* The larger cell added 50 fF a node (2.080 pF at code 3 against 2.03), so
     mode 0 trimmed 3 to 7% low until the untrimmed part was raised to 0.709 pF.
   - *A stage loop read as unstable.* Node 1's stage loop in mode 1 at ss_cold crosses unity with
     its phase 1 degree ahead, which the margin wrapped to -179.5 degrees. ``bessel/response.py``
     now folds a leading crossing (179.5 degrees there); the figures of that release do not change.
   - *Bank benches that lost their state.* The capacitance bench's loop over the two modes kept its
     counter in an analysis plot and ran mode 0 alone; it now loops with foreach. The zero bench
     read the supply from an AC plot, where it is 0 V, and left the mode line low; it now reads it
     after an operating point. Both were caught by the generator's count of printed lines.
   - *Out of memory.* With the mode's cell, ``signoff run signoff/ota_node.toml`` lost its
     nodeloop run at ss_hot to the kernel's out-of-memory kill (ngspice at 4.4 GB, five corners
     side by side), and ``make sweeps`` lost the model's ladder runs the same way. Every AC plot
     held every vector of the extracted cells. The trim search, the loop benches (cmloop,
     nodeloop) and the model's ladder deck now drop each plot once its figures are read or
     written; hd, cmloop and noise at tt read the same figures to the last digit, and an hd run
     peaks at 0.94 GB against 1.3 GB, a nodeloop run at about 1.7 GB against 4.4 GB.
   - *Slow sign-off.* The extracted node cell with the mode has 7,137 circuit equations against
     4,795, and an hd run took 1.6 to 2 times as long; the first sign-off run with both modes took
     2,168 s for its rows alone (run signoff-bessel-2246) against 1,278 s before, which with the
     faults would have taken CI past 45 minutes. The trim searches set the trim pins with alter in
     place of a parameter and a reset, which parsed the whole netlist again, and the transient
     benches use KLU; both leave every figure unchanged (ac and hd at tt, identical to five
     digits). The hd bench sets its sources' sine with alter in place of a reset, and steps its
     transient by at most 0.4 ns in place of 0.2 ns, which halves its run: at ss_cold sample 2 it
     reads HD2 and HD3 within 0.01 dB and the output DC common mode within 0.001 mV of the 0.2 ns
     step (hand runs of the sign-off decks, 2026-12-25 22:37 UTC). Settling for 0.4 us in place
     of 0.8 us moved the inner nodes' DC common mode by 0.6 mV, and was not taken. The
     mode-change bench changes the mode at 0.5 and 1.7 us and stops at 2.9 us, each edge with
     1.2 us to settle in, in place of 1, 3 and 5 us. The model bench runs its block decks after
     the transistor run three side by side, each ngspice on one thread, and its mode-1 row
     stands first among the project's rows, since signoff starts runs in the order of the rows:
     the model at tt in both modes took 4 minutes 20 s against 8.5 minutes for each mode alone,
     with the same figures (``signoff sim signoff/bessel.toml model --corner tt``, 2026-12-25
     23:30 UTC).
   - *CI over 45 minutes.* With those changes ``.ci/run`` on a clean clone took 2,993 s
     (2026-12-26 00:45 to 01:35 UTC): 2,194 s for the filter's rows, 534 s for its faults and
     247 s for the node cell, every figure the same as run signoff-bessel-2246. The rows' runs
     are bound by CPU: their run times add up to 16,750 s on eight cores, 11,495 s of it in hd
     runs. The
     hd bench now steps by at most 0.6 ns: at ss_cold sample 10 it reads HD2 within 0.01 dB and
     HD3 within 0.021 dB of the 0.4 ns step in both modes (mode 0: -45.39 and -45.79 dBc against
     -45.39 and -45.78; mode 1: -41.93 and -38.33 against -41.92 and -38.31), and a 0.8 ns step,
     which read HD3 0.03 to 0.04 dB lower, was not taken. The loop benches (cmloop, nodeloop)
     use KLU, which gives the same margins (56.0793 and 58.8651 degrees at tt, 50.8879 against
     50.8878 at ff_cold) in about two thirds of the time. The mode-1 supply current and the mode
     change follow the model's row at the head of the project's rows, so that no single run is
     left alone at the end. ``.ci/run`` on a clean clone then took 2,115 s (2026-12-26 01:45
     to 02:21 UTC, run signoff-bessel-0145): 1,440 s for the rows, 540 s for the faults and 117
     s for the node cell.

Rows not met yet
----------------

Second cutoff: group delay, HD2 over the samples and the trim spare in mode 1
   Mode 1's group delay misses at ss_hot, ff_hot and tt (12.7% worst), its HD2 over the samples
   misses at ss_cold (-42.4 dBc), and ff_cold trims at the end code without half a step to spare
   (`Second cutoff`_). At tt, 1.62 V and 27 C no code trims mode 1 inside f2 +-6%: code 3 gives
   75.38 and code 4 64.34 MHz (Datasheet silent on the supply's drift and on the crossings, under
   `Failures and fixes`_). Mode 0 meets every row at the five corners.

HD3 at ss, 1.62 V, 85 C with low R and C
   The crossing ss_hot_rclow reads -34.8 dBc (mode 1 -34.5 dBc) against -40 (``signoff run
   signoff/crossings.toml`` of this release, node cells extracted); ff_hot_lv, the other crossing
   at low supply and high bias current, meets the row. The output mirrors run 0.18 V above Vdsat
   there, and every change tried that keeps the noise row stays 4.4 dB short or more (HD3 at low
   supply with the bias current high, under `Failures and fixes`_).

Node DC common mode at the inner nodes
   The output row out_dc_mismatch is met at every corner (15.4 mV worst at ss_cold, sign-off run of
   this release, signoff-bessel-1714). The inner nodes reach 18.9 (ff_hot) to 25.8 mV (ss_cold),
   same run, mode 0, against the
   plan's target of 20 mV, which is no row; before the common-mode stages they reached 22.0 to 27.0
   mV on the extracted cells. The stages act on the common mode at the signal frequency, not at DC.
   The spread left is that of the comparison, sigma 9 to 11 mV before the stages, mostly detload
   against its copy. Doubling the copy and the reference device would bring it to about 8 mV (an
   estimate, not simulated), but doubles the loop's transconductance, so each cmc capacitor would
   grow to about 25 pF, and loads detect, the CMFF pole.

Group delay at crossings of supply and temperature
   The group delay misses 6% at three crossings of supply and temperature: 6.04% at ss_cold_hv,
   7.82% at ff_cold_rchigh, both at 1.98 V, and 6.79% at ff_hot_lv, at 1.62 V (``make
   crossings`` of this release, 2026-12-27 04:40 UTC, node cells extracted, mode 0). Each is a
   row of ``signoff/crossings.toml``. The OTAs' gm follows the supply and the kit-resistor
   terminations do not, and no termination serves both supplies (Group delay where the supply
   moves gm, under `Failures and fixes`_). Between those crossings, fast transistors with low
   resistors and capacitors at 1.62 V and 27 C read 6.01% (the ac bench with ``--at temp=27
   --at vdd=1.62`` on ff_cold, 2026-12-26 20:48 UTC), listed under crossings.

-3 dB frequency at ff, 85 C with high R and C
   At 1.97 V no code trims inside 37.6 to 42.4 MHz: code 2 gives 42.44 and code 3 37.597 MHz,
   and at 1.98 V code 3 gives 37.64 MHz, 0.04 MHz inside (row f3db_ff_hot_rchigh of
   ``signoff/crossings.toml``). A code moves the cutoff 12.9% there, more than the window's
   12.8%. A bank of 1.085 a code trims every corner and crossing inside, but its redrawn cell
   deals the fixed seeds to other devices, and HD2 over the samples at ss_cold then reads -44.77
   dBc (Trim step wider than the -3 dB window at fast, hot, high R and C, under `Failures and
   fixes`_).

Python model
------------

The model (``model/``) is one command bench, ``model``, of ``signoff/bessel.toml``. At its
corner it runs the hd bench's own deck for the transistor reference, then its block runs:
``benches/model/ota.sp`` once for every CMFF OTA size of the ladder and for the node cell's OTA
size (operating point, driver law, a DC surface of both output currents against input and
output voltage, gm and CMFF residue against frequency, eight tone transients, output noise),
``benches/model/node.sp`` for the drawn node cell (gm, the tone transients, the noise of its
outputs and of its feedback outputs), ``benches/model/ladder.sp`` for each node's admittance
with the others held and the closed-loop common-mode impedances, with the common-mode stages on
their banks and again off them, ``benches/nodeloop.sp`` for
each node's common-mode loop gain, and a deck of the terminations. It writes them into
``params.json`` and applies, on a nodal state-space form of the ladder, the short-channel HD3
of the mobility term (eq. 13), the CMFB deterioration A / (1 + A) with A read at 2f (eq. 22 to
24), the mixing of each node's common mode into its readers (eq. 7, 8 and 19), the drain
modulation of the output copies, both mismatch paths of HD2 (eq. 4 and 8), each OTA's excess
phase (eq. 26) and the noise of every OTA and resistor (eq. 27 and 28).
``python3 -m model.bench --parameters FILE`` runs the model alone on a parameter file.

The figures below are from ``signoff sim signoff/bessel.toml model --corner C`` on this
release (node cells extracted, everything else schematic), unless the sign-off run is named.

Coupling gm from one unit OTA times its size
   *Seen:* the first model put the -3 dB frequency at 41.5 MHz where the transistors give
   39.06 MHz (tt, code 4).

   *Cause:* the kit's models are binned by width, so an OTA whose fingers are 6.25 um wide is
   not 6.25 unit OTAs. Against the couplings measured in place, g_34 came out 12% low and the
   node cell 4% low.

   *Fix:* every size of the ladder has its own block run. The model then gives 38.87 MHz.

Common mode at 2f too small: HD3 6.3 dB better than the transistors
   *Seen:* with the CMFF residue of the square-law term and the CMFB deterioration alone, the
   model's node common modes at 2f were 0.80, 1.68, 2.16 and 2.29 mV against 1.62, 2.65, 3.83
   and 6.27 mV in the transient (tt), and its HD3 -52.3 dBc against -45.9.

   *Cause:* each output copy carries its side's current and moves with its side's output
   voltage (the channel-length term of eq. 9 to 12). The product of input and output comes out
   alike on both sides, a common-mode current at 2f that no common-mode loop input sees. For
   g_34 at tt it is -87 uA/V2 of vd vo, against 18 uA/V2 of vd^2 that its CMFF leaves.

   *Fix:* a DC surface of each OTA's output currents against vd and vo (-0.3 to 0.3 V),
   fitted to third order over +-0.2 V, gives the vd vo and vo^2 terms and the third-order cross
   terms. HD3 came to -47.9 dBc, 1.9 dB from the transistors.

Square-law residue at 2f from the small-signal run
   *Seen:* a transient of g_34 alone with held outputs gave 0.91 uA of common mode at 20 MHz
   for a 0.2 V tone at 10 MHz, where the residue of a small-signal common-mode drive predicts
   0.56 uA. At 0.1 MHz the two agree within 2%.

   *Cause:* a common-mode gate drive is not the same input as the drivers' square-law current:
   the quadrature part at 10 MHz differs by a factor of about two. The run did not separate
   why further.

   *Fix:* the block runs measure the square-law common mode per tone (0.5 to 25 MHz) in a
   transient of each OTA and of the node cell, and the model interpolates it. The node common
   modes at 2f then agree within 4% at tt (1.64, 2.74, 3.83 and 6.07 mV), and HD3 within 1.0 dB.

Conversion terms of the output copies twice too large
   *Seen:* the model's common mode at node 2 per mV of threshold on Xnode1's PMOS load was
   1.02 mV, where the measured decomposition gave 0.54 mV (HD2 decomposition: common mode at f
   from threshold mismatch, section 2), and its HD2 median at tt was -47.0 dBc against -56.1 dBc over the
   16 samples.

   *Cause:* a threshold step moves a copy's DC ratio by gm / Id, but its small-signal gain only
   by half of that in square law, and the signal is what converts.

   *Fix:* (gm / Id) / 2. The sensitivity then matches the decomposition within 6%.

Two-tone record at 1 MHz written as minus infinity
   *Seen:* ``make sweeps`` wrote IM3 of -inf dBc for the 1 and 2 MHz tone pair at every corner.

   *Cause:* 2 f1 - f2 of tones 1 MHz apart at 1 MHz lies at 0 Hz, where no product is kept, so
   the level read as zero.

   *Fix:* the model refuses a product at or below 0 Hz, and the records take IM3 from 2 to 19
   MHz. The check was never the worst point, so no verdict changed.

Kit model check at the cold corners
   The model's own ngspice runs stopped at ss_cold on the kit's parameter check (Pclm of a
   binned PMOS model not positive). They now run with the settings under which signoff runs its
   decks (``ng_nomodcheck`` and HSPICE parameter rules), so both see the same models.

Common-mode stages
   The stages reach the model through its in-place runs. ``benches/model/ladder.sp`` closes each
   node's stage on its bank in the ladder whose common-mode impedances it measures, and
   ``benches/nodeloop.sp`` reads each node's loop gain with its stage in place, so the impedance
   Zcm and the loop gain A of eq. 23 and 24 both carry the stage. The deck also measures a third
   ladder, with each stage's output off its bank and the bank's return on ground. The difference
   of the two inverse impedance matrices is the admittance that the stages add (the matrix, not
   its diagonal, since all four nodes gain one at once), and the model runs its HD3 on both.

   At tt (model bench of the sign-off run of the release before the mode, signoff-bessel-1522,
   fingers 10, 13, 13 and 4; 417, 506, 506 and 190 uS in this release's) the stages
   add 468, 571, 571 and 212 uS a side at 20 MHz, and the closed-loop common-mode impedances at
   20 MHz fall from 2.19, 3.83, 3.92 and 2.61 kohm to 1.21, 1.43, 1.38 and 1.69 kohm. The
   detector loop gains at 20 MHz, with the stages, are 0.11, 0.08, 0.08 and 0.68. The model's
   node common modes at 2f are 0.93, 0.93, 1.16 and 3.86 mV against 0.93, 0.90, 1.16 and 3.96 mV
   in the transient, and its HD3 is -50.39 dBc against -49.79 dBc, 0.59 dB apart. With the
   stages off their banks the model gives -46.78 dBc.

   With ten, eleven, eleven and ten fingers (model bench at tt, an earlier run of that release's
   work) the stages added 468, 504, 504 and 468 uS, and the added conductance was about 80% of
   k gm / 2 at the stages' operating point (gm of 1.37 mS at nodes 1 and 4 and 1.51 mS at nodes
   2 and 3, and k near 0.85 from the 150 fF sensing capacitors against about 53 fF at m). The
   run did not separate the rest, and the model does not need it, since it reads the admittance
   in place.

   The held ladder's differential admittances do not move when the stages come off (within 0.01%
   from 1 to 100 MHz, a copy of the ladder deck with the held ladder's stages off as well, tt),
   because the differential signal sees q and m as ground. The stages' noise reaches both sides
   of a node through equal capacitors, as common mode, so the model gives them no noise term.
   Its noise is 409.4 uVrms against 416.5 uVrms on the noise bench at tt (sign-off run of this
   release), where the release before the stages gave 409.5 and 416.6.

Agreement with the transistors
   From the model bench at each corner (``make sweeps`` of the release before the mode, whose tt
   run gives the same figures as its sign-off run), with the common-mode stages:

   ============================ ======= ======= ======= ======= =======
   figure                       tt      ss_cold ss_hot  ff_cold ff_hot
   ============================ ======= ======= ======= ======= =======
   HD3, model, dBc              -50.39  -55.05  -45.72  -51.33  -48.60
   HD3, transistor, dBc         -49.79  -45.31  -44.55  -51.38  -51.14
   HD3 error, dB                0.59    9.74    1.17    0.05    2.54
   HD2 median, model, dBc       -59.5   -53.0   -61.5   -56.7   -65.1
   HD2 median of 16 seeds, dBc  -62.8   -54.8   -57.2   -61.4   -66.2
   HD2 worst of 16, model, dBc  -51.4   -45.1   -53.5   -48.3   -56.8
   HD2 worst of 16 seeds, dBc   -55.7   -47.9   -51.2   -56.1   -59.3
   noise, model, uVrms          409.4   428.1   480.8   338.0   369.8
   -3 dB frequency, model, MHz  38.84   40.96   38.93   39.60   39.77
   -3 dB frequency, transistor  39.03   40.86   38.82   39.99   40.46
   dynamic range, model, dB     53.3    54.6    49.5    55.3    53.4
   ============================ ======= ======= ======= ======= =======

   The node common modes at 2f at tt are 0.93, 0.93, 1.16 and 3.86 mV in the model against 0.93,
   0.90, 1.16 and 3.96 mV in the transient, and at ss_cold 1.00, 1.12, 1.34 and 4.98 mV against
   1.20, 1.24, 1.47 and 5.36 mV. The model's HD2 is taken over 4,000 draws of the kit's
   threshold mismatch, and its worst of 16 is the median of the largest in groups of 16 draws.
   The transistor HD2 figures are the 16 fixed-seed samples of the sign-off run. The transistor
   noise is 416.5 uVrms at tt (noise bench). The model's row (``model_hd3``, at most 3 dB at tt)
   is met.

   At ss_cold the model is now 9.7 dB optimistic (4.5 dB before the stages). There its three
   parts are of similar size, -60.8 dBc short-channel, -59.2 dBc common-mode mixing and -55.0 dBc
   drain modulation, and their sum, -55.0 dBc, is no larger than the largest, so they partly
   cancel and the total is sensitive to each part's error; at tt the short-channel part, -54.6
   dBc, leads the others by 3 to 9 dB. The model's node common modes at ss_cold are 7 to 17%
   low, as before.
   With the stages off their banks the model gives -45.86 dBc there. Read the model's records
   at ss_cold as optimistic by that margin. The two things not tried before are still not
   tried: a dynamic measurement of the drain-modulation terms, which the model takes from the
   DC surface, and the block's measured cube in place of the mobility law's.

Agreement with the transistors, with the mode
   ``make sweeps`` of the release with the mode (2026-12-26 00:12 UTC), not run again on this
   one, ran the model bench at each corner in both modes, on the node cell with the mode:

   ============================ ======= ======= ======= ======= =======
   figure                       tt      ss_cold ss_hot  ff_cold ff_hot
   ============================ ======= ======= ======= ======= =======
   mode 0 HD3, model, dBc       -50.01  -54.08  -45.38  -50.94  -48.45
   mode 0 HD3, transistor, dBc  -49.99  -48.60  -44.58  -51.82  -50.92
   mode 0 HD3 error, dB         0.02    5.48    0.80    0.88    2.48
   mode 1 HD3, model, dBc       -47.78  -49.78  -44.04  -48.73  -47.19
   mode 1 HD3, transistor, dBc  -45.67  -40.56  -42.30  -45.95  -49.08
   mode 1 HD3 error, dB         2.11    9.22    1.74    2.78    1.89
   ============================ ======= ======= ======= ======= =======

   The tone is a quarter of each mode's cutoff, 10 and 17.5 MHz. In mode 1 the model is
   optimistic at four corners, by 9.2 dB at ss_cold, where the transistors' node common modes at
   2f are 1.6 to 3.5 times mode 0's (`Second cutoff`_); the project's row ``model_hd3_mode1``
   judges tt alone (2.11 dB against a stretch bar of 3 dB). ``make sweeps`` ran the hd deck with
   its 0.4 ns step; the release's 0.6 ns step reads the transistors' HD3 up to 0.025 dB lower. Why the model misses the mode-1 rise
   at ss_cold was not analysed.

Second planted circuit fault
   ``tests/faults/detector_at_driver_width.patch`` gives the CMFF OTA's detector pair the drivers'
   four fingers each. At tt (``signoff sim ... model --corner tt`` on a patched copy of the release
   before the common-mode stages) it moved the model's HD3 from -47.0 to -43.6 dBc, its dynamic
   range from 51.4 to 46.5 dB and its noise from 410 to 551 uVrms, while the transistor transient
   falls to -21.2 dBc with the output 160 mV below vcm. The model's block runs hold every output at
   vcm, so they do not see the nodes' DC collapse, and the model misses by 22.4 dB. Two
   ``[[fault]]`` entries plant it. In the sign-off run of this release (signoff-bessel-1714), with
   the stages and the mode, the hd3 row fails at three of the five corners (-10.9 dBc worst, at
   ss_cold), and the model's row by 17.3 dB.

Crossings
---------

The five corners pair slow transistors with low supply and high resistors and capacitors, and
fast transistors with high supply and low ones. The crossings break those pairings within the
specification's ranges. They are corners of ``signoff/crossings.toml``, which holds a row at a
crossing only where that crossing was found to bind it: HD3 at 1.62 V and 85 C with low R and
C, the group delay at three crossings, the common-mode margin at ff_cold_rchigh, and the -3 dB
frequency after trim at ff_hot_rchigh and at ff_hot_rchigh_1v97, the same a supply step lower.
`Failures and fixes`_ gives each case under HD3 at low supply with the bias current high, Group
delay where the supply moves gm, Common-mode margin at fast, cold, high supply, and Trim step
wider than the -3 dB window at fast, hot, high R and C. ``benches/crossings.toml``
adds them to the sign-off configuration for ``signoff sim``. ``make crossings`` runs ``scripts/crossings.py``, which
simulates each block's shortest bench, the bias start-up, the filter's ac bench and its
common-mode loops once at every crossing with ``signoff sim``, adds the ac bench at the five
sign-off corners for the trim range, and writes the table below, in mode 0. Every figure in it is
from the filter with its node cells extracted and the rest schematic, from ``make crossings`` of
this release (2026-12-27 04:40 UTC, 14 minutes with ``JOBS=6``). The rows column gives the
verdicts of the specification's rows and of the rows of ``signoff/crossings.toml`` held at that
crossing. The table gives the -3 dB frequency to 0.01 MHz: at ff_hot_rchigh_1v97 code 3 gives
37.597 MHz, below the window.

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
   * - ff_hot_rchigh_1v97
     - ff
     - 1.97 V
     - 85 C
     - high
   * - sf_cold, sf_hot, fs_cold, fs_hot
     - sf, fs
     - 1.62 V
     - -40 C, 85 C
     - typical

A block works at a crossing when its bench runs and every condition below holds. The rows
column gives the verdict of ``signoff sim`` on the rows that read the bench (f3db and group delay
for the ac bench, the common-mode margin for cmloop); the block benches feed no row.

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
   * - cmloop
     - filter
     - every node's detector loop falls through unity gain, so that its phase margin can be read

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
     - worst step error 0.47 %, code 7 / code 0 1.841, decoder errors 0
     - yes
     - no row
   * - ss_cold_hv
     - ac
     - code 3, f3db 39.07 MHz, untrimmed 39.07 MHz, group delay 6.04 %
     - yes
     - f3db met, group_delay missed, group_delay_ss_cold_hv missed
   * - ss_cold_hv
     - cmloop
     - code 3, node 1 56.7 deg, node 2 54.7 deg, node 3 54.1 deg, node 4 132.6 deg, worst loop 54.1 deg
     - yes
     - cm_phase_margin met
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
     - worst step error 0.12 %, code 7 / code 0 1.876, decoder errors 0
     - yes
     - no row
   * - ff_hot_lv
     - ac
     - code 5, f3db 40.87 MHz, untrimmed 52.19 MHz, group delay 6.79 %
     - yes
     - f3db met, group_delay missed, group_delay_ff_hot_lv missed
   * - ff_hot_lv
     - cmloop
     - code 5, node 1 67.4 deg, node 2 67.2 deg, node 3 68.7 deg, node 4 121.4 deg, worst loop 67.2 deg
     - yes
     - cm_phase_margin met
   * - ss_cold_rclow
     - bias_op
     - vcm 0.982 V, M1 29.6 uA, driver gm 355 uS
     - yes
     - no row
   * - ss_cold_rclow
     - bias_startup
     - settle 100 ns ramp 0.0498 us, 1 ms ramp 0 us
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
     - worst step error 0.77 %, code 7 / code 0 1.812, decoder errors 0
     - yes
     - no row
   * - ss_cold_rclow
     - ac
     - code 5, f3db 41.85 MHz, untrimmed 52.40 MHz, group delay 1.04 %
     - yes
     - f3db met, group_delay met
   * - ss_cold_rclow
     - cmloop
     - code 5, node 1 61.7 deg, node 2 60.0 deg, node 3 59.5 deg, node 4 126.1 deg, worst loop 59.5 deg
     - yes
     - cm_phase_margin met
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
     - worst step error 0.31 %, code 7 / code 0 1.856, decoder errors 0
     - yes
     - no row
   * - ss_hot_rclow
     - ac
     - code 4, f3db 38.27 MHz, untrimmed 42.82 MHz, group delay 2.41 %
     - yes
     - f3db met, group_delay met
   * - ss_hot_rclow
     - cmloop
     - code 4, node 1 69.6 deg, node 2 71.2 deg, node 3 73.3 deg, node 4 121.5 deg, worst loop 69.6 deg
     - yes
     - cm_phase_margin met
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
     - worst step error 0.30 %, code 7 / code 0 1.918, decoder errors 0
     - yes
     - no row
   * - ff_cold_rchigh
     - ac
     - code 3, f3db 41.30 MHz, untrimmed 41.30 MHz, group delay 7.82 %
     - yes
     - f3db met, group_delay missed, group_delay_ff_cold_rchigh missed
   * - ff_cold_rchigh
     - cmloop
     - code 3, node 1 53.9 deg, node 2 52.1 deg, node 3 52.0 deg, node 4 125.2 deg, worst loop 52.0 deg
     - yes
     - cm_phase_margin met, cm_phase_margin_ff_cold_rchigh met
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
     - worst step error 0.37 %, code 7 / code 0 1.924, decoder errors 0
     - yes
     - no row
   * - ff_hot_rchigh
     - ac
     - code 3, f3db 37.64 MHz, untrimmed 37.64 MHz, group delay 3.61 %
     - yes
     - f3db met, f3db_ff_hot_rchigh met, group_delay met
   * - ff_hot_rchigh
     - cmloop
     - code 3, node 1 62.8 deg, node 2 61.4 deg, node 3 61.9 deg, node 4 128.0 deg, worst loop 61.4 deg
     - yes
     - cm_phase_margin met
   * - ff_hot_rchigh_1v97
     - bias_op
     - vcm 0.901 V, M1 27.1 uA, driver gm 265 uS
     - yes
     - no row
   * - ff_hot_rchigh_1v97
     - bias_startup
     - settle 100 ns ramp 0.0324 us, 1 ms ramp 0 us
     - yes
     - no row
   * - ff_hot_rchigh_1v97
     - ota_op
     - least Vds - Vdsat 159 mV, supply 480 uA, output offset 0.25 uA
     - yes
     - no row
   * - ff_hot_rchigh_1v97
     - ota_ac
     - gm full 317 uS, CMFF-only 317 uS, gcm/gm 0.062, excess-phase pole 446 MHz
     - yes
     - no row
   * - ff_hot_rchigh_1v97
     - capbank_ac
     - worst step error 0.37 %, code 7 / code 0 1.924, decoder errors 0
     - yes
     - no row
   * - ff_hot_rchigh_1v97
     - ac
     - code 3, f3db 37.60 MHz, untrimmed 37.60 MHz, group delay 3.52 %
     - yes
     - f3db missed, f3db_ff_hot_rchigh missed, group_delay met
   * - ff_hot_rchigh_1v97
     - cmloop
     - code 3, node 1 62.8 deg, node 2 61.4 deg, node 3 61.9 deg, node 4 128.0 deg, worst loop 61.4 deg
     - yes
     - cm_phase_margin met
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
     - worst step error 0.80 %, code 7 / code 0 1.809, decoder errors 0
     - yes
     - no row
   * - sf_cold
     - ac
     - code 5, f3db 40.83 MHz, untrimmed 49.99 MHz, group delay 1.57 %
     - yes
     - f3db met, group_delay met
   * - sf_cold
     - cmloop
     - code 5, node 1 58.9 deg, node 2 56.7 deg, node 3 56.4 deg, node 4 129.9 deg, worst loop 56.4 deg
     - yes
     - cm_phase_margin met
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
     - worst step error 0.06 %, code 7 / code 0 1.882, decoder errors 0
     - yes
     - no row
   * - sf_hot
     - ac
     - code 3, f3db 39.85 MHz, untrimmed 39.85 MHz, group delay 5.58 %
     - yes
     - f3db met, group_delay met
   * - sf_hot
     - cmloop
     - code 3, node 1 66.6 deg, node 2 66.9 deg, node 3 66.9 deg, node 4 130.4 deg, worst loop 66.6 deg
     - yes
     - cm_phase_margin met
   * - fs_cold
     - bias_op
     - vcm 0.942 V, M1 21.7 uA, driver gm 318 uS
     - yes
     - no row
   * - fs_cold
     - bias_startup
     - settle 100 ns ramp 0.0406 us, 1 ms ramp 0 us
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
     - worst step error 0.00 %, code 7 / code 0 1.887, decoder errors 0
     - yes
     - no row
   * - fs_cold
     - ac
     - code 4, f3db 39.72 MHz, untrimmed 44.74 MHz, group delay 2.04 %
     - yes
     - f3db met, group_delay met
   * - fs_cold
     - cmloop
     - code 4, node 1 58.0 deg, node 2 56.0 deg, node 3 55.8 deg, node 4 124.6 deg, worst loop 55.8 deg
     - yes
     - cm_phase_margin met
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
     - worst step error 0.08 %, code 7 / code 0 1.894, decoder errors 0
     - yes
     - no row
   * - fs_hot
     - ac
     - code 3, f3db 40.52 MHz, untrimmed 40.52 MHz, group delay 2.86 %
     - yes
     - f3db met, group_delay met
   * - fs_hot
     - cmloop
     - code 3, node 1 65.8 deg, node 2 66.1 deg, node 3 68.1 deg, node 4 123.4 deg, worst loop 65.8 deg
     - yes
     - cm_phase_margin met
   * - tt
     - ac
     - code 4, f3db 39.04 MHz, untrimmed 43.92 MHz, group delay 0.70 %
     - yes
     - f3db met, group_delay met
   * - ss_cold
     - ac
     - code 2, f3db 38.36 MHz, untrimmed 34.54 MHz, group delay 3.90 %
     - yes
     - f3db met, group_delay met
   * - ss_hot
     - ac
     - code 1, f3db 39.12 MHz, untrimmed 31.03 MHz, group delay 0.93 %
     - yes
     - f3db met, group_delay met
   * - ff_cold
     - ac
     - code 7, f3db 39.90 MHz, untrimmed 64.49 MHz, group delay 2.50 %
     - yes
     - f3db met, group_delay met
   * - ff_hot
     - ac
     - code 6, f3db 39.81 MHz, untrimmed 57.78 MHz, group delay 3.01 %
     - yes
     - f3db met, group_delay met

.. crossings table end
