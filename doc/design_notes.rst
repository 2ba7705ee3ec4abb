Design notes
============

Each design failure met while building the filter, with its cause and its fix, and each change
from the plan where the transistors disagreed with a plan figure. Figures are from the schematic
(kit transistors, junction areas and estimated wire loads), from the run named beside them. Where
a row of the specification is still missed, its attempts are recorded under `Rows not met yet`_.

Failures and fixes
------------------

Common-mode oscillation of the whole filter at 81 MHz
   *Seen:* the startup bench at tt never settled: node 4 common mode swung 1 V peak to peak at
   81 MHz, node 3 0.35 V and node 2 0.1 V, with the differential mode quiet (a 1.5 us transient
   of the whole filter from its operating point with a 10 mV kick on one input). A 20 pF capacitor
   on node 4's cmc did not stop it.

   *Cause:* the CMFF sink path of every OTA has two poles (the detector's PMOS diode and the NMOS
   sink gate) against one in the output mirror path. With L = 2 um sinks the sink gate carried
   35 um2 of gate per OTA unit and its pole sat near 90 MHz. The common-mode output current left
   over by the CMFF then reached 58% of the OTA's transconductance at 80 MHz, in phase with the
   input. The termination OTA of node 4 reads and writes its own node with 4.6 units, so that
   residue is a negative common-mode conductance on node 4, and node 3's writers close a second
   loop through it. A capacitor on cmc slows only the feedback path, not the feedforward one.

   *Fix:* CMFF sinks and their leg at L = 1 um with the same W/L, which cuts the gate area four
   times and puts the pole near 0.35 GHz. The residue at 80 MHz falls to 19% of the
   transconductance, and the same transient stays still. The plan's L of 2 um or more for the
   sinks (against flicker noise) could not be kept; the noise that this costs is recorded under
   the noise row below.

Node 4 common-mode loop too weak with a CMFF-only termination
   *Cause:* node 4 carries 9.3 OTA units (g_34 and g_44, 4.284 g0 each) but only the one full OTA
   that reads it regulates its common mode. Its loop gain was 0.9.

   *Fix:* the termination g_44 is a full OTA of the same size, sharing node 4's cmc with the
   node-4 reader. The loop gain at DC is 3.8 at tt (cmloop). The cost is 0.5 mA of feedback
   branches, see the supply current row.

Node 4 loop capacitor
   With the oscillation above removed, the 20 pF capacitor at node 4's cmc was no longer needed
   against it and slowed the fast loop to a gain of 0.6 at 20 MHz. Without a capacitor the margin
   was 48.7 degrees, with 1 pF 46.9, with 2 pF 50.1, with 5 pF 60.4 and with 10 pF 72.3 degrees
   and a loop gain of 1.1 at 20 MHz (cmloop at tt). 10 pF is kept.

CMFF output current not nulled at vcm
   *Cause:* the sink leg is a diode at the sink gate voltage (0.99 V at tt), while the sinks see
   the output (vcm, 0.95 to 0.96 V). Channel-length modulation left each OTA unit sourcing 2.3 uA
   per side at vcm, so the nodes sat up to 21 mV above vcm and the large g_34 drew 16% more
   current than at vcm.

   *Fix:* the sinks are 1.7% wider than twice the leg (0.89 um against 0.875 um fingers), which
   nulls the output current at vcm at tt. Supply current fell from 6.68 to 6.42 mA (startup at
   tt). Across the corners the residue still drifts from +4.5 uA per unit at ss_cold to -6.4 uA
   at ff_hot (``benches/blocks/ota_op.sp``); see the startup row.

OTA sign check read the output current with the wrong sign
   *Cause:* the DC check in ``tests/cases/ota_sign.sp`` took ``-i()`` of the sources holding the
   outputs as the current into each output. ngspice counts a source's current from its + node
   through it to its - node, so ``i()`` itself is the current that the OTA pushes into the held
   node. The test failed on the non-inverting OTA, whose sign the ac bench (positive DC gain and
   DC group delay) and the transients confirm.

   *Fix:* the deck reads ``i()``; a check of a current source pushing into a held node gives the
   expected sign.

Capacitor bank benches lost their loop state
   *Cause:* in ngspice, vectors made after an analysis belong to that analysis's plot and are lost
   when the next analysis makes a new one; and ``>`` in a control-block expression was read as a
   redirection.

   *Fix:* every loop vector is made with ``let`` before the first analysis (it then lives in the
   constant plot), and the comparison uses ``gt``.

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
   - A -17.6 uA CMFB offset, from the narrow-width threshold of the detector against a wider
     reference: the reference device has the detector's width.
   - Drivers of four 0.9 um fingers drew too much current for their transconductance: one
     3.6 um finger per driver.
   - PMOS loads of W = 6 um went into triode at ss_hot: 14 um per side (eight 1.75 um fingers).

Changes from the plan
---------------------

Where the transistors disagreed with a plan figure, the transistors won:

- CN is 1.48 pF per side, set from the ac bench at tt so that tt lands on code 3; the untrimmed
  part is 0.354 pF per side at every node (``benches/blocks/node_cap.sp``: 53, 106, 229 and
  354 fF outside the bank at nodes 1 to 4 before the top-ups).
- The PMOS loads and mirrors are low-threshold devices at L = 0.5 um, for headroom at 1.62 V and a
  mirror pole near 1 GHz.
- The CMFF sinks are L = 1 um, not 2 um or more (the oscillation above).
- The termination g_44 is a full OTA, not CMFF-only (the node-4 loop above).
- The reference and feedback branches take 1.75 I_D per full-OTA unit, 0.95 mA in all, not
  0.1 mA: the plan's count gave the feedback outputs no standing current.
- Node 4's cmc has 10 pF and no resistor; nodes 1 to 3 have 2.4 kohm (res_high_po) in series with
  4.7 pF.

Rows not met yet
----------------

Supply current, 6.42 mA at tt against 6 mA (startup bench)
   The plan's budget counted 5.2 mA. The feedback branches of the 8.63 full-OTA units add
   0.95 mA, and a node above vcm raises its readers' current. With this feedback circuit, the
   fast node-4 loop of the plan (common-mode admittance above 2 g0 at 10 MHz) needs about four
   units of feedback transconductance at node 4 alone. A parameter ``fb`` of the full OTA scales
   its feedback branches alone. Attempts, each at tt:

   1. g_44's feedback at a quarter (fb = 0.25): 5.59 mA, but node 4's common mode sat 61 mV below
      vcm and the startup row read 99 (unsettled). Not kept.
   2. fb = 0.5 and 0.75: 5.97 and 6.24 mA, node 4 36 and 24 mV below vcm. Not kept: 5.97 mA
      leaves no margin, and the node-4 offset nearly fills the 30 mV window at tt.
   3. Sinks widened to null the CMFF output current at vcm (above): 6.68 to 6.42 mA. Kept.

   Next: a feedback circuit with less standing current per unit of common-mode transconductance.

Noise, 469.5 uVrms at 27 C and 495.6 uVrms at 85 C at tt against 450 (noise bench)
   By device type, of the output noise power at 27 C: driver thermal 18%, sink thermal 18%, sink
   flicker 17%, driver flicker 15%, output mirror and load thermal 20%, feedback branches 8%
   (a .noise run of the whole filter at code 3, per-device totals). Attempt:

   1. Sinks at L = 1.5 um with the same W/L: 457.5 and 487.2 uVrms. The common-mode residue at
      80 MHz doubled (from 19% to 37% of the transconductance), closer to the oscillation above.
      Not kept.

HD2 with mismatch, -42.1 dBc worst of 16 samples at tt against -45 (hd bench)
   Samples with the worst HD2 carry up to 12 mV of common mode at f on nodes 1 and 2, whose loops
   are slow on purpose (against the 2f common mode behind HD3). No attempt yet.

Corners (whole signoff run of this release)
   group delay 9.78% at ss_cold; HD3 -38.0 dBc at ss_cold and -39.2 dBc at ss_hot; startup
   unsettled at ss_cold, ss_hot and ff_hot. The startup misses are common-mode offsets (33 to
   84 mV) from the CMFF output current's drift with process and temperature, against loop gains of
   2 to 4. A run of ``benches/blocks/ota_op.sp`` with drivers of four 0.9 um fingers, the same
   finger as the detector, held that drift within 1.7 uA per unit at all five corners, but raised
   the unit's current by 9% and its input common mode by 40 mV, which the ss_hot headroom cannot
   give. No attempt at the corners is recorded yet.
