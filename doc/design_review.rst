Design review findings
======================

The plan of the filter was reviewed twice by reading, before any transistor was simulated. The
first review raised findings R1 to R10. The second raised four cases, entered here as C1 to C4,
each of which held for the plan. This table gives each finding with the bench or test of this
project that covers it. Where a finding is covered only at the typical corner so far, or only by a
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
       five corners in the sign-off run. HD3 is -40.2 to -46.6 dBc over the corners (met).
   * - R3
     - The constant-gm bias holds gm, so driver Vov falls at the cold fast-mobility corners and
       HD3 grows.
     - blocks hd3 at cold corners
     - Driver Vov (2 Id / gm) 0.38 V at tt.
     - hd at ss_cold and ff_cold in the sign-off run: -43.0 and -44.7 dBc (met).
   * - R4
     - Side-to-side mismatch in node 4's writers puts a common mode at f on node 4, which its
       readers turn into HD2.
     - blocks hd2
     - Fast node-4 loop, matched writers, higher Vov.
     - hd with 16 mismatch samples, node common modes at f printed: the locked hd2 row at tt and
       the project's row hd2_corners at all five corners. Node 4 carries at most 5 mV at f; the
       misses come from nodes 1 to 3 (pending).
   * - R5
     - Mismatch between an output mirror and its sink gives HD2 through the output error.
     - blocks hd2
     - Full OTA of 0.925 g0, mirrors and sinks at higher Vov and larger area.
     - The same two hd2 rows. Pending.
   * - R6
     - Flicker noise left out of the budget, and long drivers load node 4 with gate capacitance.
     - blocks noise
     - Drivers of 1 um, gate capacitance counted as untrimmed. The CMFF sinks are 1 um, not 2 um:
       at 2 um their gate pole made the filter oscillate in common mode (design notes).
     - noise at tt, 27 and 85 C: 385.9 and 400.1 uVrms (met), after the filter was scaled by 1.35.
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
     - startup prints idd_ma at tt: 5.83 mA (met). The count also missed the feedback branches;
       the resistor terminations paid for them (design notes).
   * - R9
     - Excess phase from the OTA poles raises fc, so tt would not land on the middle code.
     - blocks f3db at ff_cold
     - CN set from a transistor AC run at tt, best code inside the range at every corner.
     - ac at all five corners in the sign-off run: tt on code 3, ss_hot and ss_cold on code 0 and
       ff_cold on code 7, so the half step of spare range is not there at those three corners.
       Excess phase also peaked the group delay, met by damping the terminations. The crossings
       are pending.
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
     - A row of the project's own configuration, hd2_corners, draws 16 fixed-seed samples at each
       of the five corners, beside the locked row whose samples are drawn at tt.
     - hd2_corners in ``signoff/bessel.toml``. It shows the case: -27.2 dBc at ss_cold against
       -41.5 dBc at tt. Pending.
   * - C2
     - With gm held, driver and mirror Vov are highest at ss_hot, so the headroom at 1.62 V is
       worst there, not at ss_cold.
     - blocks hd3, function at ss_hot
     - Headroom checked at ss_hot and ss_cold, low-threshold PMOS loads chosen from it.
     - HD3 at ss_hot was the worst corner, -40.0 dBc, and met the limit only once every PMOS
       finger was made 30% wider (-40.2 dBc in the sign-off run, 0.2 dB inside). The function
       row holds at ss_hot (-36.6 dB). ``benches/blocks/ota_op.sp`` prints each device's margin,
       but holds the outputs at the input common mode that gives 302 uS, not at the bias
       block's vcm, so its ss_hot margins read low.
   * - C3
     - A capacitor alone at cmc cannot make the node 1 to 3 loops slow enough at 20 MHz and
       leave 50 degrees of phase margin.
     - blocks cm_phase_margin, hd2
     - A kit resistor in series with each cmc capacitor, pole near 2 MHz and zero near 14 MHz.
     - cmloop prints the margin and the 20 MHz loop gain of every node, at all five corners: the
       worst node keeps 78 degrees or more.
   * - C4
     - A 100 ns supply ramp can start the bias through displacement current even when the
       start-up leg fails, and benches that start from a DC point may find the live state.
     - the row cannot catch its fault
     - A second ramp of 1 ms from a discharged circuit at every corner.
     - startup runs both ramps at every corner and prints 99 when either ends unsettled.
