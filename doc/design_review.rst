Design review findings
======================

The plan of the filter was reviewed twice by reading, before any transistor was simulated. The
first review raised findings R1 to R10. The second raised four cases, entered here as C1 to C4,
each of which held for the plan. The filter built from that plan was then reviewed by reading its
cells, benches and sign-off records, and the revised plan for common-mode control over mismatch
by reading and small numpy models, which raised findings M1 to M11. The plan for a linear
common-mode admittance at every node and for a second cutoff mode was reviewed by reading and
measured probes, which raised findings N1 to N5, and a reading of the built filter at the
crossing corners raised K1 and K2, a reading of the datasheet against the supply and the crossings K3, and a report of the trim at one crossing K4. This table gives each
finding with the bench or test of this project that covers it. Where a finding is covered only at the typical corner so far, or only by a
part that is not built yet, the table says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An OTA that inverts turns every coupling of the ladder over and puts all four poles in the
       right half-plane. The magnitude response and the group-delay ratio do not change.
     - blocks hd, lowpass, startup
     - Non-inverting OTA, each load mirrored to its own side, "-" couplings crossed.
     - The ac bench prints no figure unless the DC gain and the DC group delay are positive. The
       test ``tests/test_cells.py`` checks that outp rises with inp in one OTA. The hd and
       lowpass transients.
   * - R2
     - The common-mode loop holds the detector current, so the square-law term becomes a node
       common mode at 2f, and every reader turns it into HD3.
     - blocks hd3
     - Slow loops at nodes 1 to 3 (series resistor and capacitor at cmc), a fast loop at node 4,
       driver Vov near 0.40 V.
     - hd prints each node's common mode at 2f, and cmloop each loop's gain at 20 MHz, at all
       five corners in the sign-off run. HD3 is -46.6 (ss_hot) to -52.8 dBc (ff_hot) over the
       corners (met, sign-off run of this release).
   * - R3
     - The constant-gm bias holds gm, so driver Vov falls at the cold fast-mobility corners and
       HD3 grows.
     - blocks hd3 at cold corners
     - Driver Vov (2 Id / gm) 0.38 V at tt.
     - hd at ss_cold and ff_cold in the sign-off run of this release: -49.8 and -52.0 dBc (met).
   * - R4
     - Side-to-side mismatch in node 4's writers puts a common mode at f on node 4, which its
       readers turn into HD2.
     - blocks hd2
     - Fast node-4 loop, matched writers, higher Vov.
     - hd with 16 mismatch samples at all five corners, node common modes at f printed. Node 4
       carries at most 4.9 mV at f at ss_cold over the samples, and the hd2 row is met at every
       corner with the common-mode admittance stages (sign-off run of this release; see M1).
   * - R5
     - Mismatch between an output mirror and its sink gives HD2 through the output error.
     - blocks hd2
     - Full OTA of 0.925 g0, mirrors and sinks at higher Vov and larger area.
     - The hd2 row, met at every corner over the samples (M1, M10).
   * - R6
     - Flicker noise left out of the budget, and long drivers load node 4 with gate capacitance.
     - blocks noise
     - Drivers of 1 um, gate capacitance counted as untrimmed. The CMFF sinks are 1 um, not 2 um:
       at 2 um their gate pole made the filter oscillate in common mode (design notes).
     - noise at tt, 27 and 85 C: 420.4 and 437.5 uVrms (met), after the filter was scaled by 1.35.
   * - R7
     - A start-up figure that reads only the node common modes passes with a dead bias.
     - the row cannot catch its fault
     - Settle time also needs the bias current within 10% of final and vcm inside its window, a
       3 us run, and 99 when unsettled.
     - startup, with the settle rule in ``bessel/settle.py`` and its tests, and the planted fault
       ``tests/faults/no_startup_leg.patch``, which removes the start-up leg and fails the row.
   * - R8
     - The supply current budget missed the detector and sink legs.
     - costs margin
     - Branch count in the budget.
     - startup prints idd_ma at tt: 5.87 mA with the common-mode stages (met). The count also missed the feedback branches;
       the resistor terminations paid for them (design notes).
   * - R9
     - Excess phase from the OTA poles raises fc, so tt would not land on the middle code.
     - blocks f3db at ff_cold
     - CN set from a transistor AC run at tt, best code inside the range at every corner.
     - ac at all five corners in the sign-off run: tt on code 3, ss_hot and ss_cold on code 0 at
       40.2 and 41.8 MHz and ff_cold on code 7 at 39.0 MHz, so each end code keeps its half step.
       Excess phase also peaked the group delay, met at the corners by damping the
       terminations. ``make crossings`` trims every crossing to codes 1 to 5, and misses the
       group delay row at ff_cold_rchigh (pending).
   * - R10
     - Unequal untrimmed capacitance makes the trim move the node time constants by different
       ratios.
     - blocks f3db and group delay at end codes
     - Fixed MIM top-ups at nodes 1 to 3.
     - ``benches/blocks/node_cap.sp`` gives 2.064 to 2.066 pF at the four nodes at tt. ac in the
       sign-off run uses the end codes at ss_hot, ss_cold (0) and ff_cold (7), where f3db and
       group delay are met.
   * - C1
     - HD2 mismatch samples run only at tt pass a filter whose HD2 misses at ss_cold, where Vov
       is lowest.
     - blocks hd2
     - The locked hd2 row now draws its 16 fixed-seed samples at each of the five corners, and
       the project's interim row for it is gone.
     - The hd2 row. It showed the case: -34.5 dBc at ss_cold against -46.0 dBc at tt, before the
       common-mode admittance stages; now -45.4 dBc at ss_cold and -54.4 dBc at tt (M1).
   * - C2
     - With gm held, driver and mirror Vov are highest at ss_hot, so the headroom at 1.62 V is
       worst there, not at ss_cold.
     - blocks hd3, function at ss_hot
     - Headroom checked at ss_hot and ss_cold, low-threshold PMOS loads chosen from it.
     - HD3 at ss_hot was the worst corner, -40.0 dBc, and met the limit only once every PMOS
       finger was made 30% wider (-40.2 dBc in the sign-off run of that release, 0.2 dB inside; -46.6 dBc in this release's). The function
       row holds at ss_hot (-39.2 dB, sign-off run of this release). ``benches/blocks/ota_op.sp`` prints each device's margin,
       but holds the outputs at the input common mode that gives 302 uS, not at the bias
       block's vcm, so its ss_hot margins read low.
   * - C3
     - A capacitor alone at cmc cannot make the node 1 to 3 loops slow enough at 20 MHz and
       leave 50 degrees of phase margin.
     - blocks cm_phase_margin, hd2
     - A kit resistor in series with each cmc capacitor. With the integrating comparison (M2) the
       network's zero sets the margin: near 4.4 MHz at node 1, 5.3 MHz at node 2 and 7 MHz at node 3.
     - cmloop prints the margin and the 20 MHz loop gain of every node at the trimmed code, at
       all five corners: 63.4 degrees or more before the common-mode stages, 54.0 degrees or more
       with them (ff_cold, sign-off run of this release).
   * - C4
     - A 100 ns supply ramp can start the bias through displacement current even when the
       start-up leg fails, and benches that start from a DC point may find the live state.
     - the row cannot catch its fault
     - A second ramp of 1 ms from a discharged circuit at every corner.
     - startup runs both ramps at every corner and prints 99 when either ends unsettled.
   * - M1
     - HD2 over the 16 fixed-seed samples reaches -27.2 dBc at ss_cold (-41.5 at tt), while the
       samples were drawn at tt only. The worst samples carry 20 to 23 mV of common mode at f on
       nodes 2 and 3.
     - blocks hd2
     - Matching of the conversion terms, then a linear common-mode admittance at every node (N3,
       N4). The attempts of both are recorded in the design notes, with the analysis.
     - The hd2 row draws its samples at all five corners. hd prints each node's common mode at f.
       Met: -55.2 (tt), -46.2 (ss_cold), -54.7 (ss_hot), -52.3 (ff_cold) and -61.4 dBc (ff_hot)
       worst of 16 in the sign-off run of this release.
   * - M2
     - The node DC common mode moves up to 111 mV from vcm over the samples (the output at
       ss_cold), so such a die misses the start-up window although the nominal row passes.
     - blocks startup on real dies, headroom
     - An integrating comparison at cmc gives every common-mode loop a DC gain of 10 to 100.
     - hd prints each node's DC offset from vcm, and the project's row out_dc_mismatch holds the
       output within 30 mV over 16 samples at all five corners. Met: 15.4 mV worst at ss_cold
       (sign-off run of this release).
   * - M3
     - HD3 over the samples falls to -30.6 dBc at ss_cold and -38.8 dBc at ss_hot, while the
       nominal row passes.
     - blocks hd3 on real dies
     - The M1 and M2 fixes, with HD3 read at every attempt.
     - The project's row hd3_mismatch, 16 samples at all five corners. Met at every corner:
       -41.7 dBc worst, at ss_cold (sign-off run of this release).
   * - M4
     - The common-mode loops have DC gains of 1.6 to 4.9, so the CMFF residue's mismatch reaches
       the nodes nearly unsuppressed.
     - cause of M1 to M3
     - As M2.
     - cmloop prints each node's DC loop gain and its gain at 20 MHz. 19 to 109 at DC over the nodes and corners (sign-off run of this release).
   * - M5
     - cmloop ran at code 3, while ss_hot and ss_cold trim to code 0 and ff_cold to code 7.
     - the row can miss its worst case
     - cmloop runs the trim search of the other benches and measures at the trimmed code.
     - cmloop prints the code it used. At least 63.4 degrees (node 1, ff_cold code 7).
   * - M6
     - Headroom at ss_hot and matching at ss_cold pull the PMOS load in opposite directions.
     - trade
     - Every mirror change is read at ss_hot and ss_cold in the same attempt.
     - The attempt records in the design notes, and hd with samples at all five corners.
   * - M7
     - A flat 3 mV of common mode at f per node does not give -48 dBc, and the ideal ladder
       weights the nodes unequally.
     - blocks hd2
     - Per-node budget. The measured weights did not hold (each node leads in some sample), so
       the target is uniform again.
     - hd with samples prints every node's common mode at f.
   * - M8
     - A stronger detector loop at 10 MHz also raises its gain at 20 MHz, so the square-law
       detector writes more common mode at 2f and HD3 at ss_cold falls to -37 to -40 dBc.
     - blocks hd3 at ss_cold
     - Not used as a lever. The loop gain at 20 MHz stays near 0.2 at nodes 1 and 2.
     - cmloop prints t1_20mhz and t2_20mhz at every corner. 0.18 to 0.22 before the common-mode
       stages, 0.07 to 0.13 with them (sign-off run of this release), whose linear sensing writes
       no 2f term.
   * - M9
     - An integrating comparison moves the DC offset into the comparison, and PMOS copies as
       small as today's give 39 to 55 mV worst of 16 at ss_cold.
     - blocks the DC row with samples
     - The comparison repeats its counterparts exactly, a copy of the detector load against a
       detector finger at vcm, at the detector load's own size.
     - out_dc_mismatch, and hd's inner_dc_mv. The inner nodes reach 25.8 mV worst of 16 (ss_cold, sign-off run of this release) against the plan's 20 mV target (design notes).
   * - M10
     - The direct HD2 path (output mirror against the CMFF sink) was left out of the budget.
     - blocks hd2 at ss_cold
     - HD2 separated by path on transistors first: the common-mode path carries 85% or more.
     - A path separation with ideal bench clamps, outside the product, and the hd2 row.
   * - M11
     - A high-impedance cmc with the old 1.7 kohm and 6.3 pF network loses about 20 degrees at
       ff_cold's code 7.
     - blocks cm_phase_margin at ff_cold
     - New cmc networks: 1.15 kohm with 14 pF at nodes 1 to 3, 9 kohm with 3.6 pF at node 4.
     - cmloop at the trimmed code, and startup. 63.4 degrees or more before the common-mode
       stages, 54.0 degrees with them (ff_cold); start-up at most 0.63 us (sign-off run of this
       release).
   * - N1
     - Halving the capacitance cannot give 80 MHz: the built -3 dB frequency goes as C to the
       power -1.2 to -2.4 near code 0, from the OTAs' excess phase.
     - blocks the second mode's f3db and group delay
     - The second mode starts from an excess-phase analysis.
     - ota_ac at the five corners and the mode-1 rows (design notes, Second cutoff): the OTAs'
       mirror pole sits at 446 to 522 MHz, 8.7 to 10.2 degrees at 80 MHz, and the mode-1 floor
       of about 1.0 pF a side leaves 80 MHz out of reach at the slow corners, so f2 is 70 MHz.
       f3db_mode1 is met at the five corners (66.84 to 71.39 MHz); group_delay_mode1 is missed
       at the hot corners and tt (12.7% at ff_hot) and stands in ``signoff/pending``, sign-off
       run of this release.
   * - N2
     - PMOS source degeneration's drop follows the bias current, 1.5 to 1.9 times larger at the
       hot corners, so 0.1 V at ss_cold puts hot-crossing devices into triode.
     - blocks HD3 at ss_hot, ota_op at hot crossings
     - Degeneration only sized at the worst hot crossing, as a secondary lever.
     - Not built: HD2 is met at every corner over the samples without degeneration (hd, sign-off
       run of this release), so the lever was not tried and no degeneration is in the cells.
   * - N3
     - The supply current pays for about 0.6 mS a side and no more, and a stage biased like the
       drivers loses a quarter of its gm at ss_cold.
     - blocks hd2 and supply_current
     - Weak-inversion stages (gm/Id 19 to 22) from a Vgs / R reference whose current falls only to
       0.82 of tt at ss_cold, bias branches counted, fingers shared out by node (10, 13, 13, 4).
     - hd with 16 samples at all five corners and startup's idd at tt, sign-off run of this
       release: HD2 worst of 16 -46.2 dBc (ss_cold) to -61.4 dBc (ff_hot), 5.87 mA at tt in
       both modes.
   * - N4
     - The second mode has no room for injection capacitors, so the loop must add no node
       capacitance.
     - blocks the second mode's HD2 row, or its current
     - The bank's own capacitors return to q and are the injection, in both modes (the mode-1
       units through their bottom-plate switches); a 150 fF sensing pair is split from each base.
       The mode's gates and switches raised the untrimmed part to 0.709 pF.
     - node_cap at tt (every node's capacitance a side, extracted cell, both modes); cmloop and
       nodeloop open each stage's loop at q beside the detector loops, pm_deg the worst of all:
       54.0 degrees in mode 0 and 57.9 in mode 1 (ff_cold), and the nodeloop row of
       ``signoff/ota_node.toml``, sign-off runs of this release. The second mode's hd2_mode1
       is missed at ss_cold (-42.4 dBc) and stands in ``signoff/pending``.
   * - N5
     - Degeneration roughly halves the PMOS output conductance, the only loss at nodes 2 and 3,
       which raises the noise at 85 C and the group delay at ff_cold.
     - blocks noise at 85 C and group delay at ff_cold
     - Degeneration only with the loss put back on purpose.
     - Not built, as N2. Noise at 85 C is 441.9 uVrms (limit 450) and the group delay deviation
       at most 3.90% (ss_cold), sign-off run of this release.
   * - K1
     - At 1.62 V, 85 C and low R, vcm leaves the mirrors 0.18 V over Vdsat; the input doubles
       and HD3 misses.
     - blocks HD3 at two crossings
     - Input OTA: 2 um drivers, wider PMOS.
     - ``signoff/crossings.toml``: ff_hot_lv met, ss_hot_rclow listed.
   * - K2
     - At 1.98 V the OTAs' gm rises 8% against the resistor terminations, so the group delay humps
       (6.0% and 7.8%), and node 2's loop keeps 48.9 degrees at ff_cold_rchigh.
     - blocks group delay and margin at crossings
     - Node 2's cmc network 2.13 kohm with 5 pF across.
     - ``signoff/crossings.toml``: margin met, group delay at three crossings listed.
   * - K3
     - Datasheet: only temperature moved the cutoff at a fixed code (the supply moves it 7%), and
       the rows were judged at five corners.
     - misleads trim
     - Supply drift table; crossings named.
     - ac with ``--at vdd``, 27 C; ``make crossings``.
   * - K4
     - At ff, 85 C, high R and C a code moves the cutoff 12.9%, over the window's 12.8%.
     - blocks trim at 1.97 V
     - A 1.085 step; its redrawn cell re-dealt the seeds, missing HD2.
     - ``signoff/crossings.toml`` row, listed; ``tests/test_trim.py``.
