40 MHz Bessel-Thomson lowpass on SKY130
=======================================

This IP is a fourth-order linear-phase Bessel-Thomson lowpass with a 40 MHz cutoff, meant as the
anti-alias and equalizer stage ahead of the ADC in a read-channel receiver. It is an OTA-C
simulation of a doubly terminated LC ladder with four integrating nodes. Every transconductor is a
fully balanced pseudo-differential OTA whose detector branch senses the common mode of its own
inputs, and that one branch gives both common-mode feedforward inside the OTA and common-mode
feedback for the node that the OTA reads. The cutoff is set by a static 3-bit capacitor trim
code, and a static mode pin selects a second, faster cutoff of 70 MHz for a faster data rate.
The circuits are hand-written SPICE on the kit's devices, and the top cell is ``bessel_lpf``.

Each of the four nodes is one node cell (``ota_node``), a full OTA over its trimmed MIM capacitor
pair, and one common-mode admittance stage (``cmamp``) that drives the return of that pair. The
node cell is drawn in Magic and extracted. The stages, the CMFF-only OTAs, the terminations, the
common-mode loop networks and the bias block are not drawn and are simulated as schematic.

Unless a figure names another run, it is from the sign-off run signoff-bessel-1714
(``signoff run signoff/bessel.toml`` on this release's tree, 2026-12-26 17:14 UTC), in
which the four node cells were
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
   * - mode
     - input
     - Cutoff mode, a static CMOS input held at vss or vdd: 0 (vss) gives the 40 MHz cutoff, 1
       (vdd) the second cutoff f2 = 70 MHz. Each capacitor bank decodes it with its own gates,
       so it draws no current once settled.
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
     - static on t2 t1 t0, chosen for the die in each mode
   * - mode
     - static on mode: 0 for 40 MHz, 1 for 70 MHz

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
   --samples 0 --at cm_offset=-0.05,0.05 --at mode=0``, 2026-12-26 18:34 UTC, node cells
   extracted, other blocks schematic, no mismatch, mode 0):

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
        - -4.45
        - -3.67
        - -3.00
        - -5.16
        - -4.55
        - -4.02
      * - -3 dB frequency at the trimmed code, MHz
        - 38.73
        - 39.04
        - 39.34
        - 38.81
        - 39.12
        - 39.41
      * - group delay deviation, %
        - 0.75
        - 0.70
        - 0.78
        - 0.59
        - 0.93
        - 1.27
      * - HD3 at 10 MHz, 300 mVpp out, dBc
        - -48.9
        - -51.2
        - -52.2
        - -45.1
        - -46.6
        - -47.2
      * - output DC common mode from vcm, mV
        - 3.2
        - 3.2
        - 3.2
        - 3.5
        - 3.5
        - 3.5

   The trimmed code is the same in each case (4 at tt, 1 at ss_hot). The output common mode
   does not follow the input's, since every node's own loop holds it. The "at vcm" columns are
   the sign-off run signoff-bessel-1714. No limit applies to these figures. Drive the input
   with its common mode at vcm; 50 mV away costs about 0.7 dB of gain and up to 2.3 dB of HD3.

Supply
   The supply's path to the output was read with a 1 V AC source in series with vdd and the
   signal source silent, at the trimmed code at tt in mode 0, over the 16 fixed-seed mismatch
   samples (``signoff sim signoff/bessel.toml supply --corner tt --samples 16``, 2026-12-26 18:34
   UTC, node cells extracted, other blocks schematic). Gain from the supply to the output, best
   and worst sample:

   .. list-table::
      :header-rows: 1
      :widths: 28 18 18 18 18

      * - to
        - 1 MHz, dB
        - 10 MHz, dB
        - release before the mode, 10 MHz, dB
        - release before the stages, 10 MHz, dB
      * - differential output
        - -54.8 to -27.9
        - -53.3 to -28.9
        - -53.4 to -32.9
        - -32.9 to -22.9
      * - output common mode
        - -11.6 to -8.2
        - -4.0 to -2.3
        - -4.6 to -2.7
        - +4.3 to +6.5
      * - vcm
        - -27.9 to -27.4
        - -28.8 to -28.6
        - -28.9 to -28.8
        - -25.9 to -25.2

   Without mismatch the differential path is -105 dB at 1 MHz and -85 dB at 10 MHz (the same
   bench with ``--samples 0``, 2026-12-26 18:35 UTC; -103 and -114 dB in the release before the
   mode), so the differential figures are set by mismatch. The output
   common mode follows the supply at 10 MHz to within -2.3 dB; the admittance stages lowered it
   by about 9 dB there. The columns of the earlier releases are the same bench on those releases
   (their node cells extracted). No limit applies; a following stage that rejects common mode
   sees the differential figures.

Trim code
   Each code step adds about 9.5% to the capacitance of every node, so a higher code gives a
   lower cutoff. The filter has no tuning loop of its own, so you must choose the code for each
   die and hold it on t2 t1 t0. The testbenches choose it with an AC sweep at every code and take
   the code whose -3 dB frequency is nearest 40 MHz, the lower code on a tie. The code is decoded
   to a thermometer by static gates inside each capacitor bank, so it needs no clock and draws
   no current once settled. Every figure here was simulated with the code held from power-up.
   Changing the code while the filter runs was not simulated.

Mode
   mode = 1 switches out the mode-0 capacitance of every node and switches in a smaller set of
   its own, for a second cutoff f2 = 70 MHz, with the same three trim pins. Its capacitance
   steps by 1.099 a code, and the same code generally trims a die differently in the two modes,
   so choose the code for each die in each mode and change it with the mode (the tables under
   Cutoff give each corner's best code in both). The testbenches choose the mode-1 code the
   same way, nearest 70 MHz. The units of mode 0 sit behind their transmission gates and those
   of mode 1 behind their own switches, and every MIM keeps its return to q, so each node's
   common-mode admittance works in both modes. The mode moves capacitance only: the supply
   current and the bias are those of mode 0. Changing the mode while the filter runs was
   simulated: with a 10 MHz tone running at code 7, the output common mode is back within 30 mV
   of vcm 8 to 12 ns after the pin rises and after it falls, at every corner (row mode_change).
   The differential response then follows the new cutoff; a code chosen for the other mode is
   not corrected by the filter.

Performance
-----------

The table gives each row of the specification and the project's own rows, with the minimum, the
tt figure and the maximum over the five corners, the place of the worst figure and whether the
row is met, all in mode 0, and in its last column the project's mode-1 row of the same figure.

.. include:: datasheet/performance.rst

Every row of the specification is met at the five corners in mode 0. HD2 over the 16 fixed-seed
mismatch samples gives, worst sample at each corner, -55.2 (tt), -46.2 (ss_cold), -54.7
(ss_hot), -52.3 (ff_cold) and -61.4 dBc (ff_hot), against -45 dBc, so ss_cold keeps 1.2 dB.
Another 16 seeds at ss_cold (the hd bench with ``--seed 2``, 2026-12-27 04:10 UTC, node cells
extracted) give -43.6 dBc, one sample above -45, so those 1.2 dB belong to the 16 fixed dies and
are no margin for every die. The
project's HD3 row over the same samples gives -48.3, -41.7, -45.2, -48.1 and -51.4 dBc, against
-40 dBc. The stretch row for HD3 is met as well, -46.6 dBc at ss_hot the worst. The common-mode
phase margin is the worst of every loop at every
node, the detector's loop and the admittance stage's loop, and its worst, 54.0 degrees at
ff_cold, leaves 4.0 degrees above the row.

In mode 1 (f2 = 70 MHz) the rows are the project's own, from the specification's rows with f2 in
place of 40 MHz: the cutoff within f2 +-6%, the group delay from 1 MHz to f2, HD3 and HD2 of a
tone at f2 / 4 (17.5 MHz), noise from 1 kHz to 2.5 f2 against 450 x sqrt(f2 / 40 MHz) uVrms, and
the supply current. The cutoff, HD3, the common-mode phase margin, noise, supply current and the
mode change are met at the five corners, but at tt, 1.62 V and 27 C no code trims mode 1 inside
f2 +-6% (Cutoff, untrimmed spread and drift). Two are missed at the five corners and listed in
``signoff/pending``: the group delay departs by up to 12.7% (ff_hot), 10.9% (ss_hot) and 7.5%
(tt) against 6%, from the OTAs' excess phase, about 9 to 10 degrees an integrator at 80 MHz; and
HD2 over the samples reaches -42.4 dBc at ss_cold against -45 (ff_cold -51.0 dBc). Use mode 1
where a group delay up to 13% off its DC value below 70 MHz and HD2 near -42 dBc at the slow
cold corner are acceptable.

A row that holds at every corner is to hold at the crossings as well: of supply and temperature
with typical, slow and fast transistors, and of resistors and capacitors against the
transistors. The five corners above are the sign-off run's, a part of that range. At the crossing corners
(slow and cold at high supply, fast and hot at low supply, resistors and capacitors against the
transistors), ``make crossings`` of this release (2026-12-27 04:40 UTC), with the node cells
extracted and the other blocks schematic, misses the group delay row at three of them: 6.04% at
ss_cold_hv and 7.82% at ff_cold_rchigh, both at 1.98 V, and 6.79% at ff_hot_lv, against 6%. At
27 C the fast transistors with low resistors and capacitors at 1.62 V miss it too, 6.01% (code
6; the ac bench with ``--at temp=27 --at vdd=1.62`` on ff_cold, 2026-12-26 20:48 UTC). With
fast transistors, 85 C and high R and C the -3 dB frequency after trim is met at 1.98 V (37.64
MHz) and missed at 1.97 V (37.597 MHz), since a code step is wider than the window there (Cutoff,
untrimmed spread and drift). The same table finds one block outside its own conditions, with
the rows met there: the OTAs' gm at ss_hot_rclow is more than 10% off the replica's (271
against 302 uS). The OTAs' gm rises about 8%
from 1.62 to 1.98 V through the output mirrors' drain voltage, and the resistor terminations do
not follow it, so the ladder is damped too little at 1.98 V and too much at 1.62 V and 85 C. At
1.8 V the same three crossings read 4.4 to 4.9% (the ac bench with ``--at vdd=1.8``, 2026-12-26
16:26 to 16:29 UTC, before this release's common-mode network change, which leaves the ac bench's
figures as they were). The three are rows of ``signoff/crossings.toml`` and the 27 C case is
under crossings, all in the pending list (design notes, Group delay where the supply moves gm). The
common-mode margin is held at ff_cold_rchigh, where it is least, and is 52.0 degrees there.

HD3 is held at the two crossings where low supply meets the highest bias current, 1.62 V and 85
C with low resistors and capacitors, by ``signoff run signoff/crossings.toml`` on this release's
tree (2026-12-27 04:55 UTC). With fast transistors it is -41.4 dBc (mode 1 -40.2 dBc), met. With
slow transistors it is -34.8 dBc (mode 1 -34.5 dBc), missed and listed: there vcm is 1.125 V, the output mirrors run
0.18 V above their Vdsat, and 300 mVpp out takes about 860 mVpp in. The cause is the supply's
headroom: before the input OTA was changed, the same crossing read -31.5 dBc at 1.62 V and -42.2
dBc at 1.8 V (design notes, HD3 at low supply with the bias current high).

The nominal HD2 of the spectrum below is -108.0 dBc, because a die without mismatch has no
common mode at the signal frequency. On a real die HD2 is set by mismatch, as the sample rows
show.

Cutoff, untrimmed spread and drift
----------------------------------

After trim the -3 dB frequency lies within 38.36 (ss_cold) to 39.90 MHz (ff_cold), inside the
specification's 37.6 to 42.4 MHz. Untrimmed (code 3) it spans 31.03 MHz at ss_hot to 64.49 MHz
at ff_cold, or 0.78 to 1.61 times 40 MHz, because the resistors and MIM capacitors move with
the corner, and the OTAs' excess phase raises the cutoff further. ss_cold takes code 2 at 38.36
MHz, since code 1 gives 42.73 MHz, just above the window.

A code adds 9.5% of capacitance, and from the last code above 40 MHz to the first below it the
cutoff moves 10.3 (sf_cold) to 13.2% (ss_hot) over the five corners and the crossings (the ac
bench, 2026-12-27 03:17 to 03:19 UTC, node cells extracted, other blocks schematic). Where that
step is wider than the window's 12.8%, a die whose two codes fall either side of the window has
no code inside it. At ss_hot the step is 13.2% (44.27 and 39.12 MHz, code 1 inside). At fast
transistors, 85 C and high R and C it is 12.9%: at 1.98 V code 3 gives 37.64 MHz, 0.04 MHz
inside the window, and at 1.97 V no code lands inside it, code 2 giving 42.44 and code 3 37.597
MHz (``signoff/pending``).

.. include:: datasheet/trim.rst

In mode 1 the -3 dB frequency after trim lies within 66.84 (tt) to 71.39 MHz (ff_hot), inside
f2 +-6% (65.8 to 74.2 MHz). Untrimmed it spans 50.23 (ss_hot) to 140.03 MHz (ff_cold), a wider
spread than mode 0's, since near 70 MHz the cutoff goes as C^-1.6 from the OTAs' excess phase.
One code moves the cutoff by 15 to 21% there, more than the window's width, so a die between
the corners may trim up to half a step outside the window; the five corners land inside it.
ff_cold takes the end code 7 at 67.7 MHz, 3.3% below f2, with less than half a step to spare
(``signoff/pending``).

.. include:: datasheet/trim_mode1.rst

The drift from -40 to 85 C at a fixed code is read from the corner pairs that differ in
temperature alone. In mode 0 at the slow corners it is -7.4% (code 0) to -12.6% (code 7), and
at the fast corners -14.5% (code 0) and -10.4 to -11.4% (codes 1 to 7). In mode 1 it is -0.6 to
-3.1% at the slow corners and -8.4 to -19.0% at the fast ones.

The supply moves the cutoff at a fixed code as well. Each OTA's gm rises with vdd through its
output mirror's drain voltage, while the resistor that sets the bias does not move (design
notes, Group delay where the supply moves gm). The table gives the cutoff at 27 C at the code
that trims each die at 1.8 V (the ac bench with ``--at vdd`` and, for the slow and fast rows,
``--at temp=27`` on the ss_cold and ff_cold corners, so with their resistors and capacitors;
2026-12-26 20:46 to 20:52 UTC, node cells extracted, other blocks schematic):

.. list-table:: Cutoff against supply at a fixed code, 27 C
   :header-rows: 1

   * - mode
     - transistors, resistors and capacitors
     - code
     - 1.62 V, MHz
     - 1.8 V, MHz
     - 1.98 V, MHz
     - 1.62 to 1.98 V
   * - 0
     - tt
     - 4
     - 37.66
     - 39.04
     - 40.29
     - +7.0%
   * - 0
     - ss, high
     - 2
     - 36.47
     - 37.85
     - 39.33
     - +7.8%
   * - 0
     - ff, low
     - 6
     - 39.67
     - 41.25
     - 42.45
     - +7.0%
   * - 1
     - tt
     - 4
     - 64.34
     - 66.84
     - 67.89
     - +5.5%
   * - 1
     - ss, high
     - 1
     - 71.64
     - 73.43
     - 73.97
     - +3.3%
   * - 1
     - ff, low
     - 6
     - 70.90
     - 74.69
     - 76.63
     - +8.1%

Over all eight codes of mode 0 the rise from 1.62 to 1.98 V is 6.1 to 8.6% at tt and with slow
transistors, and 7.0 to 12.9% with fast ones (code 0 the most), more than half the window's
width. In mode 1 at tt and 1.62 V no code lands inside f2 +-6%: code 3 gives 75.38 MHz and code
4 64.34 MHz (``signoff/pending``, mode1-trim-spare).

Note that the specification judges every corner at its own best code, at its own supply. A die
trimmed at one end of the temperature range leaves the window at the other end (mode 0, fast
corners: code 7 gives 39.90 MHz at -40 C and 35.50 MHz at 85 C, code 6 gives 44.68 and 39.81
MHz), and a die trimmed at 1.8 V near an edge of the window leaves it at an end of the supply
range (mode 0 at 27 C: 37.85 MHz falls to 36.47 MHz at 1.62 V with slow transistors, and 41.25
MHz rises to 42.45 MHz at 1.98 V with fast ones). If your die must hold its cutoff within 6% over
the whole range, you must choose the code again when the temperature or the supply has moved.

Gain, delay and supply current
------------------------------

Passband gain and group delay
   The passband gain is -3.67 dB at tt, and -2.82 (ss_cold) to -4.88 dB (ff_hot) over the
   corners, a spread of 2.1 dB, the same in both modes. It is set by the OTAs' output
   conductance, the only loss at the inner nodes, and by the input OTA, whose long drivers give
   about 10% less gm than the unit's at the same current. The DC group delay is 10.36 ns at tt,
   and 9.81 (ff_cold) to 10.55 ns (ss_hot) over the corners; in mode 1 it is 7.16 ns at tt, 6.54
   (ss_cold) to 7.29 ns (ss_hot).

Supply current
   The idle supply current after power-up is 5.87 mA at tt, the only corner that the
   specification bounds, in both modes, 0.33 mA above the release before the common-mode
   stages (5.54 mA), which is what the four stages and their bias add.
   The startup testbench reads 3.72 (ss_cold), 5.54 (ss_hot), 5.99 (ff_cold) and 9.00 mA
   (ff_hot) at the other corners. The constant-gm bias holds gm and not current, so the
   current is highest where the resistors are low and the mobility is low, and you should size
   the supply for about 9.1 mA.

Area
----

The node cell is drawn and measures 79.4 by 150.9 um (11,980 um2), with the capacitor bank of
both modes below and the OTA above. The rest of the filter is not drawn. The figures for it below are estimates,
summed from the device sizes in the netlists (the MIM plate w by l, each transistor finger's gate
plus its source and drain areas, each resistor's body).

.. list-table::
   :header-rows: 1
   :widths: 44 20 36

   * - part
     - area, um2
     - source
   * - node cell
     - 11,980
     - drawn, from its GDS
   * - four node cells
     - 47,921
     - drawn
   * - MIM capacitors outside the node cells (cmc networks 25,315, node-1 midpoint 4,998,
       top-ups 706)
     - 31,000
     - estimate, plate area
   * - transistors outside the node cells (five CMFF-only OTAs 1,765, four common-mode stages
       705, bias 514)
     - 2,984
     - estimate, active area
   * - resistor bodies (terminations, cmc networks, bias)
     - 148
     - estimate
   * - whole filter
     - at least 82,100
     - drawn cells plus the estimates

The same sum for the node cell gives about 2,960 um2 (2,123 um2 of MIM and about 840 um2 of
transistors, of which the mode's units, switches and gates add 618 and about 200), against its
drawn 11,980 um2, which adds the wiring, spacing, wells, taps and dummies. The rest
of the filter is mostly a few large MIM plates, which pack far more densely than the node cell's
small devices, so its drawn area is expected to lie much nearer its summed area than the node
cell's does. That is an expectation, not a layout figure.

Plots
-----

.. figure:: datasheet/response.png
   :width: 100%

   Magnitude, normalised to the gain at 100 kHz, and group delay at each corner's trimmed code,
   mode 0. Sign-off run signoff-bessel-1714, node cells extracted, other blocks schematic.

.. figure:: datasheet/response_mode1.png
   :width: 100%

   The same in mode 1, f2 = 70 MHz. Sign-off run signoff-bessel-1714, node cells extracted,
   other blocks schematic.

.. figure:: datasheet/trim.png
   :width: 100%

   -3 dB frequency of every trim code at each corner, with the specification's window and the
   chosen code of each corner ringed, mode 0. Sign-off run signoff-bessel-1714, node cells
   extracted, other blocks schematic.

.. figure:: datasheet/trim_mode1.png
   :width: 100%

   The same in mode 1, with the window f2 +-6%. Sign-off run signoff-bessel-1714, node cells
   extracted, other blocks schematic.

.. figure:: datasheet/spectrum.png
   :width: 100%

   Output spectrum of the 10 MHz tone at 300 mVpp differential output at tt, without mismatch,
   by a coherent DFT of the last eight periods of the hd testbench's transient, mode 0. Sign-off
   run signoff-bessel-1714, node cells extracted, other blocks schematic.

.. figure:: ota_node_layout.png
   :width: 45%

   The drawn node cell, 79.4 by 150.9 um, from the layout scripts of this release (a layout, not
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
       0.95 V) is the gate voltage of a replica driver at the bias current, so each driver's
       bias tracks the resistor and not the supply. The cutoff still moves with the supply at a
       fixed code, by about 7% from 1.62 to 1.98 V (Cutoff, untrimmed spread and drift): the
       OTA's gm rises 7.9% over that range at tt, 5.9% of it from the output mirror's drain
       voltage and 1.9% from the drivers' (``ota_ac`` with ``--at vdd``, schematic, 2026-12-26
       16:18 UTC).
   * - Channel length chosen against the mobility term.
     - The short-channel HD3 of the OTA comes from mobility degradation, whose field term falls as
       1/L (Section III-C). The NMOS drivers, detectors, references and sinks are 1 um long, which
       also lowers their flicker noise, and the drivers' Vov (2 Id / gm) is 0.38 V at tt. Every
       PMOS finger is a low-threshold 2.73/0.6 um device, because the regular-threshold one has
       no headroom at 1.62 V and 0.6 um balances matching against the mirror pole. The input OTA,
       whose gates load only the source, has 1.67/2 um drivers and detectors and 5.46 um PMOS fingers,
       because at 1.62 V, 85 C and low resistors it takes up to twice the input swing of tt.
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
       0.34 mA, in the release that added it (-45.4 and -41.1 dBc with the mode's bank). The detector keeps the CMFF and the integrating DC loop.
   * - A second cutoff, 70 MHz, selected by a static mode pin.
     - The published filter has one cutoff, tuned over a range by its common mode. Here mode = 1
       switches each node's mode-0 capacitance out and a smaller set of its own in, with the same
       three trim pins, for a faster data rate. 80 MHz was the aim, but the OTAs' mirror pole
       (446 to 522 MHz) gives each integrator 8.7 to 10.2 degrees of excess phase at 80 MHz, and
       the capacitance that a node keeps in mode 1 (untrimmed part, sensing pair, off gates,
       about 1.0 pF a side) leaves 80 MHz out of reach at the slow corners, so f2 is 70 MHz. The
       mode-0 share of each node's base sits behind a node-side transmission gate, because an
       NMOS switch between its bottom plate and q cost mode 0 about 2 dB of HD3 at ss_cold.

Logic
-----

The filter contains no synthesised logic. The trim code and the mode are static pins, decoded in
each capacitor bank by that bank's own CMOS gates, and nothing is clocked or stored. There is
therefore no logic testbench, no logic flow and no logic fault.

Model
-----

The Python model (``model/``) takes its parameters from block runs at the same corner and applies
the pseudo-differential OTA's distortion and noise expressions to a state-space form of the
ladder. Each CMFF-only OTA is characterised at its own size and finger sizes, the input OTA with
its long drivers. Its bench, ``model``, also runs the hd testbench's transient and compares the
two. At tt the model gives HD3 of -49.95 dBc against -51.24 dBc on the transistors, an error of
1.29 dB against the specification's 3 dB, and a dynamic range of 53.3 dB at 1% THD against its
402.3 uVrms of integrated noise (stretch goal 48 dB). The model reads each common-mode stage in
place, from the ladder's common-mode impedances with the stages on their banks and off them:
they add 417, 506, 506 and 190 uS a side at 20 MHz at nodes 1 to 4, and without them its HD3
would be -46.83 dBc. In mode 1 at tt it gives HD3 of -47.98 dBc at 17.5 MHz against -45.90 dBc
on the transistors, 2.08 dB apart (the project's stretch row, 3 dB), 530.0 uVrms of noise and a
dynamic range of 49.9 dB. These figures are from the sign-off run signoff-bessel-1714, model
bench at tt in each mode.

``make sweeps`` runs the model bench at the five corners in both modes and then the model's
long records: HD2 and HD3 at 300 mVpp from a fortieth of the cutoff to half of it (1 to 20 MHz in
mode 0, 1.75 to 35 MHz in mode 1) and against amplitude at a quarter of the cutoff, two-tone IM3
with tones one step apart, and the dynamic range. The table applies the specification's HD
limits to every frequency of the records and lists each check, met or missed. HD2 there is the
median, over 4,000 draws of the kit's threshold mismatch, of the worst of 16 draws, to compare
with the 16-sample rows. The records and the model bench at each corner are from ``make sweeps``
of an earlier release (2026-12-26 00:12 UTC), which was not run again after the input OTA's
change or on this release. There the model's HD3 was within 0.02 dB of the transistors at tt, 0.8 dB at
ss_hot, 0.9 dB at ff_cold and 2.5 dB at ff_hot, and 5.5 dB optimistic at ss_cold, where its
parts partly cancel (the design notes give the comparison), so read its records at ss_cold with
that margin. In mode 1 it is within 1.7 to 2.8 dB at four corners and 9.2 dB optimistic at
ss_cold.

The specification's HD rows are at 10 MHz. Applied over 1 to 20 MHz, the model's records of mode
0 miss them towards 20 MHz: HD3 reaches -37.0 dBc at ss_cold, -38.8 at ss_hot and -38.8 dBc at
ff_cold, and the worst-of-16 HD2 reaches -40.0 dBc at ss_cold and -44.3 dBc at ff_cold.
Two-tone IM3 stays under -40 dBc (-41.6 dBc worst, ff_cold at 19 MHz), and the dynamic range at
1% THD is 49.4 (ss_hot) to 55.2 dB (ff_cold). In mode 1 the records reach further past the rows'
tone: HD3 at 35 MHz is -27.2 dBc at ss_cold (-34.3 at tt), whose model is optimistic there, and
the dynamic range at 17.5 MHz is 46.0 (ss_hot) to 51.8 dB (ff_cold).

.. include:: datasheet/model_sweeps.rst

.. figure:: datasheet/model_harmonics.png
   :width: 100%

   HD3 and HD2 (worst of 16 mismatch draws, dashed) against output amplitude at 10 MHz and
   against frequency at 300 mVpp, mode 0, from the model, ``make sweeps`` of the release before this one. The
   model's parameters come from the node cells extracted and the other blocks schematic.

.. figure:: datasheet/model_harmonics_mode1.png
   :width: 100%

   The same in mode 1, at 17.5 MHz and from 1.75 to 35 MHz, ``make sweeps`` of the release before
   this one.

Regenerating the tables and plots
---------------------------------

The tables and plots of this datasheet are generated from a whole sign-off run by
``make plots``, which installs matplotlib if it is missing and also redraws the layout picture.
It reads ``build/signoff/bessel`` unless you name another run:

.. code-block:: sh

   make plots RUN=build/signoff/bessel RUN_LABEL="a name for the run"

Every generated file starts with a line that names its script and its run, and every plot and
table says which blocks were extracted.
