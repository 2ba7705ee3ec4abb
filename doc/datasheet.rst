40 MHz Bessel-Thomson lowpass on SKY130
=======================================

This IP is a fourth-order linear-phase Bessel-Thomson lowpass with a 40 MHz cutoff, meant as the
anti-alias and equalizer stage ahead of the ADC in a read-channel receiver. It is an OTA-C
simulation of a doubly terminated LC ladder with four integrating nodes. Every transconductor is a
fully balanced pseudo-differential OTA whose detector branch senses the common mode of its own
inputs, and that one branch gives both common-mode feedforward inside the OTA and common-mode
feedback for the node that the OTA reads. The cutoff is set by a static 3-bit capacitor trim
code. The circuits are hand-written SPICE on the kit's devices, and the top cell is
``bessel_lpf``.

Each of the four nodes is one node cell (``ota_node``), a full OTA over its trimmed MIM capacitor
pair, and one common-mode admittance stage (``cmamp``) that drives the return of that pair. The
node cell is drawn in Magic and extracted. The stages, the CMFF-only OTAs, the terminations, the
common-mode loop networks and the bias block are not drawn and are simulated as schematic.

Unless a figure names another run, it is from the sign-off run signoff-bessel-1522
(``signoff run signoff/bessel.toml``, 2026-12-25 15:22 UTC), in which the four node cells were
extracted with capacitance only and every other block was schematic. signoff labels such a run
"schematic" because some blocks have no layout. The figures of the Model section come from the
Python model and say so.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - function
   * - inp, inn
     - input
     - Differential signal input. It is the gates of the input OTA (g_in) and draws no DC
       current. Its common mode must be vcm.
   * - outp, outn
     - output
     - Differential output, non-inverting (outp rises with inp). It is node 4 of the ladder and
       drives the 300 fF per side of the ADC input.
   * - t0, t1, t2
     - input
     - Trim code, t0 the least significant bit. Each pin is a static CMOS input held at vss or
       vdd.
   * - vcm
     - output
     - Common-mode reference from the bias block (the gate voltage of a replica of the OTA
       driver), about 3.3 kohm. The stage that drives the filter sets its output common mode to
       it.
   * - vdd
     - supply
     - 1.62 to 1.98 V.
   * - vss
     - ground
     - Ground and NMOS body.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - condition
     - value
   * - supply vdd
     - 1.62 to 1.98 V, one supply
   * - temperature
     - -40 to 85 C
   * - source
     - 100 ohm differential (50 ohm a side), common mode at vcm
   * - load
     - 300 fF per output side
   * - signal level
     - 300 mVpp differential at the output
   * - trim code
     - static on t2 t1 t0, chosen for the die

The corners of the sign-off run pair slow transistors with low supply and high resistors and
capacitors, and fast transistors with high supply and low ones:

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - vdd
     - temperature
     - resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Input common mode
   vcm is a reference, not a supply. Load it with gates only, because any DC current shifts it
   through its 3.3 kohm. In the testbenches the source is referred to vcm and its 50 ohm
   resistors carry no DC current. vcm is 0.951 V at tt and 0.908 (ss_cold) to 1.031 V (ff_hot)
   over the corners, and every node's common-mode loop holds its node near it. Every row was
   simulated with the input common mode at vcm. The input OTA is pseudo-differential, so its gm,
   and with it the passband gain, follows the input common mode. With the source's common mode
   50 mV below and above vcm (``signoff sim signoff/bessel.toml hd ac --corner tt,ss_hot
   --samples 0 --at cm_offset=-0.05,0.05``, node cells extracted, other blocks schematic, no
   mismatch):

   .. list-table::
      :header-rows: 1
      :widths: 34 11 11 11 11 11 11

      * - figure
        - tt, -50 mV
        - tt, at vcm
        - tt, +50 mV
        - ss_hot, -50 mV
        - ss_hot, at vcm
        - ss_hot, +50 mV
      * - passband gain, dB
        - -3.57
        - -2.67
        - -1.95
        - -4.43
        - -3.75
        - -3.22
      * - -3 dB frequency at the trimmed code, MHz
        - 38.77
        - 39.03
        - 39.30
        - 38.52
        - 38.82
        - 39.12
      * - group delay deviation, %
        - 0.68
        - 0.75
        - 0.82
        - 1.22
        - 1.57
        - 1.94
      * - HD3 at 10 MHz, 300 mVpp out, dBc
        - -47.9
        - -49.8
        - -50.8
        - -43.5
        - -44.6
        - -45.0
      * - output DC common mode from vcm, mV
        - 3.1
        - 3.1
        - 3.1
        - 3.4
        - 3.4
        - 3.4

   The trimmed code is the same in each case (4 at tt, 1 at ss_hot). The output common mode
   does not follow the input's, since every node's own loop holds it. The "at vcm" columns are
   the sign-off run signoff-bessel-1522. No limit applies to these figures. Drive the input
   with its common mode at vcm; 50 mV away costs about 0.8 dB of gain and up to 1.9 dB of HD3.

Supply
   The supply's path to the output was read with a 1 V AC source in series with vdd and the
   signal source silent, at the trimmed code at tt, over the 16 fixed-seed mismatch samples
   (``signoff sim signoff/bessel.toml supply --corner tt --samples 16``, node cells extracted,
   other blocks schematic). Gain from the supply to the output, best and worst sample:

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - to
        - 1 MHz, dB
        - 10 MHz, dB
        - release before the stages, 10 MHz, dB
      * - differential output
        - -57.6 to -31.0
        - -53.4 to -32.9
        - -32.9 to -22.9
      * - output common mode
        - -11.3 to -9.8
        - -4.6 to -2.7
        - +4.3 to +6.5
      * - vcm
        - -27.9 to -27.3
        - -28.9 to -28.8
        - -25.9 to -25.2

   Without mismatch the differential path is -103 dB at 1 MHz and -114 dB at 10 MHz, so the
   differential figures are set by mismatch. The output common mode follows the supply at 10
   MHz to within -2.7 dB; the admittance stages lowered it by about 9 dB there. The column of the release before the stages is the same bench on that
   release (its node cells extracted), run for this comparison. No limit applies; a following
   stage that rejects common mode sees the differential figures.

Trim code
   Each code step adds about 9.5% to the capacitance of every node, so a higher code gives a
   lower cutoff. The filter has no tuning loop of its own, so you must choose the code for each
   die and hold it on t2 t1 t0. The testbenches choose it with an AC sweep at every code and take
   the code whose -3 dB frequency is nearest 40 MHz, the lower code on a tie. The code is decoded
   to a thermometer by static gates inside each capacitor bank, so it needs no clock and draws
   no current once settled. Every figure here was simulated with the code held from power-up.
   Changing the code while the filter runs was not simulated.

Performance
-----------

The table gives each row of the specification and the project's own rows, with the minimum, the
tt figure and the maximum over the five corners, the place of the worst figure and whether the
row is met.

.. include:: datasheet/performance.rst

Every row of the specification is met at the five corners. HD2 over the 16 fixed-seed mismatch
samples gives, worst sample at each corner, -55.7 (tt), -47.9 (ss_cold), -51.2 (ss_hot), -56.1
(ff_cold) and -59.3 dBc (ff_hot), against -45 dBc. The project's HD3 row over the same samples
gives -48.0, -41.1, -43.7, -48.6 and -50.6 dBc, against -40 dBc. The stretch row for HD3 is
missed at ss_hot alone (-44.6 dBc against -45), and a stretch row gates nothing. The
common-mode phase margin is the worst of every loop at every node, the detector's loop and the
admittance stage's loop, and its worst, 52.8 degrees at ff_cold, leaves 2.8 degrees above the
row.

The five corners are the ones that the specification's rows judge. At the crossing corners
(slow and cold at high supply, fast and hot at low supply, resistors and capacitors against the
transistors), ``make crossings`` of this release, with the node cells extracted and the other
blocks schematic, misses the group delay row at three of them. It reads 8.13% at
ff_cold_rchigh, 7.24% at ff_hot_lv and 6.16% at sf_hot, against 6%. The design notes give these
figures and the reason why no fixed termination mends both ends (Crossings, and Rows not met
yet).

The nominal HD2 of the spectrum below is -115.5 dBc, because a die without mismatch has no
common mode at the signal frequency. On a real die HD2 is set by mismatch, as the sample rows
show.

Cutoff, untrimmed spread and drift
----------------------------------

After trim the -3 dB frequency lies within 38.82 (ss_hot) to 40.86 MHz (ss_cold), inside the
specification's 37.6 to 42.4 MHz. Untrimmed (code 3) it spans 30.68 MHz at ss_hot to 65.76 MHz
at ff_cold, or 0.77 to 1.64 times 40 MHz, because the resistors and MIM capacitors move with
the corner, and the OTAs' excess phase raises the cutoff further.

.. include:: datasheet/trim.rst

The drift from -40 to 85 C at a fixed code is read from the corner pairs that differ in
temperature alone. At the slow corners it is -3.6% (code 0) to -10.5% (code 7), and -5.0% at
their trimmed code 1. At the fast corners it is -9.0% to -14.3%, and -10.0% at code 6 and
-10.3% at code 7.

Note that the specification judges every corner at its own best code. A fast die trimmed at one
end of the temperature range leaves the window at the other end (code 7 gives 39.99 MHz at -40 C
and 35.85 MHz at 85 C, code 6 gives 44.98 and 40.46 MHz). If your die must hold 40 MHz within 6%
over the whole range, you must choose the code again when the temperature has moved.

Gain, delay and supply current
------------------------------

Passband gain and group delay
   The passband gain is -2.67 dB at tt, and -1.77 (ff_cold) to -3.75 dB (ss_hot) over the
   corners, a spread of 2.0 dB. It is set by the OTAs' output conductance, the only loss at
   the inner nodes. The DC group delay is 10.27 ns at tt, and 9.53 (ss_cold) to 10.60 ns
   (ss_hot) over the corners.

Supply current
   The idle supply current after power-up is 5.88 mA at tt, the only corner that the
   specification bounds, 0.34 mA above the release before the common-mode stages (5.54 mA),
   which is what the four stages and their bias add.
   The startup testbench reads 3.70 (ss_cold), 5.54 (ss_hot), 5.97 (ff_cold) and 9.05 mA
   (ff_hot) at the other corners. The constant-gm bias holds gm and not current, so the
   current is highest where the resistors are low and the mobility is low, and you should size
   the supply for about 9.1 mA.

Area
----

The node cell is drawn and measures 77.0 by 137.8 um (10,609 um2), with the capacitor bank below
and the OTA above. The rest of the filter is not drawn. The figures for it below are estimates,
summed from the device sizes in the netlists (the MIM plate w by l, each transistor finger's gate
plus its source and drain areas, each resistor's body).

.. list-table::
   :header-rows: 1
   :widths: 44 20 36

   * - part
     - area, um2
     - source
   * - node cell
     - 10,609
     - drawn, from its GDS
   * - four node cells
     - 42,436
     - drawn
   * - MIM capacitors outside the node cells (cmc networks 22,815, node-1 midpoint 4,998,
       top-ups 706)
     - 28,500
     - estimate, plate area
   * - transistors outside the node cells (five CMFF-only OTAs 1,562, four common-mode stages
       705, bias 514)
     - 2,781
     - estimate, active area
   * - resistor bodies (terminations, cmc networks, bias)
     - 148
     - estimate
   * - whole filter
     - at least 73,900
     - drawn cells plus the estimates

The same sum for the node cell gives 2,140 um2 (1,505 um2 of MIM and 635 um2 of transistors),
against its drawn 10,609 um2, which adds the wiring, spacing, wells, taps and dummies. The rest
of the filter is mostly a few large MIM plates, which pack far more densely than the node cell's
small devices, so its drawn area is expected to lie much nearer its summed area than the node
cell's does. That is an expectation, not a layout figure.

Plots
-----

.. figure:: datasheet/response.png
   :width: 100%

   Magnitude, normalised to the gain at 100 kHz, and group delay at each corner's trimmed code.
   Sign-off run signoff-bessel-1522, node cells extracted, other blocks schematic.

.. figure:: datasheet/trim.png
   :width: 100%

   -3 dB frequency of every trim code at each corner, with the specification's window and the
   chosen code of each corner ringed. Sign-off run signoff-bessel-1522, node cells extracted,
   other blocks schematic.

.. figure:: datasheet/spectrum.png
   :width: 100%

   Output spectrum of the 10 MHz tone at 300 mVpp differential output at tt, without mismatch,
   by a coherent DFT of the last eight periods of the hd testbench's transient. Sign-off run
   signoff-bessel-1522, node cells extracted, other blocks schematic.

.. figure:: ota_node_layout.png
   :width: 45%

   The drawn node cell, 77.0 by 137.8 um, from the layout scripts of this release (a layout, not
   a simulated figure).

Changes from the published design
---------------------------------

The architecture is that of Nonlinear Effects in Pseudo Differential OTAs With CMFB (IEEE
Transactions on Circuits and Systems II, vol. 50, no. 10, October 2003), whose filter was built
in a 0.5 um process on a +-1.65 V supply. The changes below were made to carry it into SKY130 at
1.8 V or to meet the specification. The design notes give the measurements behind them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - change
     - reason
   * - Tuning moved from the common-mode voltage to a 3-bit capacitor trim.
     - The published OTA is tuned by its input common mode (Section IV), which costs too much
       headroom at 1.62 V and changes the OTA's linearity with the tuning. Here a constant-gm
       bias holds every gm to one res_high_po resistor, and eight geometric capacitor steps move
       the cutoff.
   * - One 1.62 to 1.98 V supply in place of +-1.65 V.
     - The kit's 1.8 V devices. The drivers' sources are at vss, and the common mode (vcm, about
       0.95 V) is the gate voltage of a replica driver at the bias current, so each driver's gm
       tracks the resistor and not the supply.
   * - Channel length chosen against the mobility term.
     - The short-channel HD3 of the OTA comes from mobility degradation, whose field term falls as
       1/L (Section III-C). The NMOS drivers, detectors, references and sinks are 1 um long, which
       also lowers their flicker noise, and the drivers' Vov (2 Id / gm) is 0.38 V at tt. Every
       PMOS finger is a low-threshold 2.73/0.6 um device, because the regular-threshold one has
       no headroom at 1.62 V and 0.6 um balances matching against the mirror pole.
   * - The terminations g_11 and g_44 are resistors.
     - Self-connected CMFF-only OTAs gave the end nodes a positive common-mode feedback from
       their CMFF residue, their noise and about 2.2 mA. A res_high_po resistor of 2/g across the
       node gives the same differential conductance with none of these, and follows the bias
       resistor over the corners. Both are 10% below 2/g to damp the OTAs' excess phase, which
       had peaked the group delay.
   * - The filter is scaled by 1.35.
     - Every transconductance and capacitance is 1.35 times the first design, against the 450
       uVrms noise limit, paid for with the current that the resistor terminations freed.
   * - Common-mode control over mismatch.
     - The first built filter's mismatch samples gave HD2 of -27.2 dBc at ss_cold and output
       common modes up to 111 mV from vcm. Four changes followed. The common-mode feedback became
       an integrating comparison at cmc, for DC loop gains of 10 to 100. The PMOS fingers went
       from 0.5 to 0.6 um, against the load-to-mirror threshold error. Node 1's termination was
       split at a midpoint held by 10 pF, for a common-mode conductance at the signal frequency.
       Each driver became four 1 um fingers with one such finger per detector device, so the
       CMFF ratio holds over the corners. The drawn cell then placed the drivers, detectors,
       loads and mirrors in common-centroid rows. HD2 over the samples was still missed, -33.1
       dBc at ss_cold, until the next change.
   * - A linear common-mode admittance at every node, from the capacitor bank's own plates.
     - The published OTA's only common-mode control is its square-law detector, which writes a
       common mode at 2f and so must stay slow at the signal frequency; the mismatch of the
       writers then leaves a common mode at f on the nodes, which the readers turn into HD2.
       Here the bank's MIM capacitors of both sides return to a point q, a 150 fF sensing pair
       from each side feeds a point m, and a small cascoded weak-inversion stage drives q
       against m, so that each node gains 0.21 to 0.57 mS a side of common-mode conductance at
       20 MHz (model bench at tt, node 4 the least), with no capacitance added and its noise
       common mode. It took HD2 worst of
       16 from -33.1 to -47.9 dBc at ss_cold and HD3 worst of 16 from -35.5 to -41.1 dBc, for
       0.34 mA. The detector keeps the CMFF and the integrating DC loop.

Logic
-----

The filter contains no synthesised logic. The trim code is a static pin, decoded in each
capacitor bank by that bank's own CMOS gates, and nothing is clocked or stored. There is
therefore no logic testbench, no logic flow and no logic fault.

Model
-----

The Python model (``model/``) takes its parameters from block runs at the same corner and applies
the pseudo-differential OTA's distortion and noise expressions to a state-space form of the
ladder. Its bench, ``model``, also runs the hd testbench's transient and compares the two. At tt
the model gives HD3 of -50.39 dBc against -49.79 dBc on the transistors, an error of 0.59 dB
against the specification's 3 dB, and a dynamic range of 53.3 dB at 1% THD against its 409.4
uVrms of integrated noise (stretch goal 48 dB). The model reads each common-mode stage in place,
from the ladder's common-mode impedances with the stages on their banks and off them: they add
468, 571, 571 and 212 uS a side at 20 MHz at nodes 1 to 4, and without them its HD3 would be
-46.78 dBc. These figures are from the sign-off run signoff-bessel-1522 (``signoff run
signoff/bessel.toml``, 2026-12-25 15:22 UTC), model bench at tt.

``make sweeps`` runs the model bench at the five corners and then the model's long records: HD2
and HD3 from 1 to 20 MHz at 300 mVpp and against amplitude at 10 MHz, two-tone IM3 with tones
1 MHz apart, and the dynamic range. The table applies the specification's HD limits to every
frequency of the records and lists each check, met or missed. HD2 there is the median, over
4,000 draws of the kit's threshold mismatch, of the worst of 16 draws, to compare with the
16-sample rows. The model bench at each corner (``make sweeps`` of this release) puts the
model's HD3 within 0.6 dB of the transistors at tt, 1.2 dB at ss_hot, 0.1 dB at ff_cold and 2.5
dB at ff_hot, and 9.7 dB optimistic at ss_cold, where its parts partly cancel (the design notes
give the comparison), so read its records at ss_cold with that margin.

The specification's HD rows are at 10 MHz. Applied over 1 to 20 MHz, the model's records miss
them towards 20 MHz: HD3 reaches -37.2 dBc at ss_cold, -39.0 at ss_hot and -39.1 dBc at
ff_cold, and the worst-of-16 HD2 reaches -40.3 dBc at ss_cold and -44.5 dBc at ff_cold. Two-tone
IM3 stays under -40 dBc (-42.7 dBc worst, ff_cold at 19 MHz), and the dynamic range at 1% THD is
49.6 (ss_hot) to 55.4 dB (ff_cold).

.. include:: datasheet/model_sweeps.rst

.. figure:: datasheet/model_harmonics.png
   :width: 100%

   HD3 and HD2 (worst of 16 mismatch draws, dashed) against output amplitude at 10 MHz and
   against frequency at 300 mVpp, from the model, ``make sweeps`` of this release. The model's
   parameters come from the node cells extracted and the other blocks schematic.

Regenerating the tables and plots
---------------------------------

The tables and plots of this datasheet are generated from a whole sign-off run by
``make plots``, which installs matplotlib if it is missing and also redraws the layout picture.
It reads ``build/signoff/bessel`` unless you name another run:

.. code-block:: sh

   make plots RUN=build/signoff/bessel RUN_LABEL="a name for the run"

Every generated file starts with a line that names its script and its run, and every plot and
table says which blocks were extracted.
