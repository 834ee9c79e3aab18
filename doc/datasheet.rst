.. ============================================================================
.. datasheet.rst  CIRF channel filter datasheet
.. ============================================================================

CIRF channel filter
===================

1. Description
--------------

CIRF is a third-order Butterworth gm-C low-pass filter with a cutoff of
1.00 MHz for the zero-IF receive path of a wearable health-patch radio. It is
built on IHP SG13G2 with sg13_lv devices and runs from 1.08 to 1.32 V over
0 to 85 C. The filter is a leapfrog simulation of a doubly terminated ladder,
built from eight identical open-loop transconductor cells loaded by grounded
MIM capacitors. One tuning current sets every cell, so one calibration sets
the whole filter.

The calibration runs after each reset. A replica integrator of two of the same
cells integrates a 200 mV step for four periods of the 10 MHz clock, and a
four-input StrongARM comparator judges its output against the 400 mV
reference. The step is taken from the reference by a resistive ladder, so the
result depends on gm/C and the clock period only. The replica is chopped
within each bit: halfway through the window its inputs are reversed and its
outputs exchanged on Crep, so the cells' own offset cancels. A 6-bit
successive approximation search in cal_sar sets the tuning DAC in 69 clock
cycles, then switches the replica off, clamps it and adds half an LSB.

2. Pins
-------

The pins of the block are listed below.

=============  =========  ======================================================
pin            direction  description
=============  =========  ======================================================
vdd, vss       supply     1.08 to 1.32 V
inp, inn       input      differential signal, common mode vcm
outp, outn     output     differential signal, load 0.5 pF per side
vcm            output     common-mode reference, 0.6 VDD, about 120 kohm
refp, refn     input      400 mV differential about vcm, draws about 2 uA
clk            input      10 MHz calibration clock
rst_n          input      active low, held low 5 us after vdd reaches 1.08 V
done           output     high once the code is held
code[5:0]      output     calibrated code
=============  =========  ======================================================

3. Operating conditions
-----------------------

The block is specified and verified over the conditions below. The sign-off
corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, wcs
passives) and fast (ff, 1.32 V, 85 C, bcs passives). The yield run is at slow
transistors and wcs passives with 1.08 V and 85 C.

======================  ======================================================
condition               value
======================  ======================================================
supply                  1.08 to 1.32 V
temperature             0 to 85 C
clock                   10 MHz, from the bench
reference               400 mV differential about vcm, 1 kohm per side
reset                   rst_n low for at least 5 us after vdd reaches 1.08 V
output load             0.5 pF per side
input source            1 kohm per side
======================  ======================================================

4. Performance
--------------

The table below gives each row of the specification with its result from
the CI run of commit 2e97776 (``signoff run`` on every configuration, clean
clone). The view column says what was simulated: extracted means the drawn
core (cells, capacitors, CMFB and replica) from its layout with Magic's
wiring capacitance and the DAC, bias, replica control and comparator from
their schematics; schematic means every block from its schematic; model
means the real-number model of section 6 with parameters from block
simulations in the view named. The calibrated codes were 19 at typical, 57
at slow and 6 at fast.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow
     - fast
     - view
     - status
   * - cutoff after calibration (MHz)
     - 0.95 to 1.05
     - 1.0141
     - 1.0130
     - 1.0183
     - extracted
     - met (stretch 3 % met)
   * - whole circuit: gain at 1 MHz against 100 kHz (dB)
     - -3.73 to -2.42
     - -2.862
     - -2.877
     - -2.819
     - extracted
     - met
   * - calibration time (cycles of 10 MHz)
     - at most 80
     - 68.3
     - 68.3
     - 68.3
     - extracted
     - met
   * - third harmonic, 200 kHz, 200 mVpp (dBc)
     - at most -38
     - -50.1
     - -50.7
     - -46.5
     - extracted
     - met (stretch -44 met)
   * - input noise, 10 kHz to 1 MHz (uVrms)
     - at most 200
     - 147.9
     - 161.5
     - 154.2
     - extracted
     - met
   * - supply current, replica off (uA)
     - at most 300
     - 249.7
     -
     -
     - extracted
     - met
   * - common-mode loop phase margin, least of six (deg)
     - at least 45
     - 58.7
     - 60.1
     - 57.5
     - extracted
     - met
   * - bias current 2 us after the supply ramp (uA)
     - at least 2
     - 4.54
     - 3.32
     - 6.74
     - schematic
     - met
   * - replica input offset, sigma of 30 samples (mV)
     - at most 1.5
     - 0.046
     -
     -
     - extracted
     - met
   * - comparator offset, sigma of 30 samples (mV)
     - at most 3
     - 1.97
     -
     -
     - schematic
     - met
   * - integrator phase at 1 MHz, node 2 (deg)
     - -93 to -87
     - -91.06
     - -89.72
     - -91.82
     - extracted
     - met
   * - core alone: node-2 integrator phase (deg)
     - -93 to -87
     - -91.15
     - -89.85
     - -91.92
     - extracted
     - met
   * - model cutoff against the transistors at the model's code (%)
     - -2 to 2
     - -0.15
     - 0.38
     - -0.00
     - model (extracted)
     - met
   * - model's own calibrated cutoff (MHz)
     - 0.95 to 1.05
     - 1.0223
     - 1.0136
     - 1.0183
     - model (extracted)
     - met
   * - yield at slow, 1.08 V, 85 C, 40 samples (share)
     - at least 0.95
     -
     - 0 of 40
     -
     - model (schematic)
     - not met
   * - logic bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - logic
     - met
   * - flow: route violations, setup and hold slack (ns)
     - 0, at least 0, at least 0
     - 0, 9.64, 0.114
     -
     -
     - routed
     - met

The calibrated response at the three corners is shown below.

.. image:: response.png

Beyond the three corners the calibrated bench was run over the whole box on
the schematic (``make box`` of commit ab7113d), at every process corner
with bcs and wcs passives and at tt with typical passives, at 1.08, 1.20 and
1.32 V and at 0, 27, 50 and 85 C, calibrated at each point. 86 of its 108
runs meet every limit. The cutoff row is missed at typical transistors,
1.08 V and 85 C (1.0619 MHz), at slow transistors with wcs passives and
1.08 V from 27 C (1.0677 to 1.2222 MHz, code 63 at 50 and 85 C) and at slow
transistors with wcs passives, 1.20 V and 85 C (1.1384 MHz). With wcs
passives it is also missed at 1.08 V at the other process corners (fs from
27 C, ff from 50 C, sf at 85 C) and at fs, 1.20 V and 85 C, and with bcs
passives at fs, 1.08 V and 85 C. In each case the replica reads low at high
current, so the search runs high. The third harmonic misses -38 dBc at ff,
fs and sf transistors with bcs passives at 0 C (-36.6 to -37.9 dBc), where
the codes are lowest. With the code at 63, 1.08 V and 85 C the filter's
common-mode loops ring or run a relaxation cycle that the pull-up catches,
at ss with wcs passives, where the calibration ends at that code, and at ff
with bcs passives.

The table below lists every run of the box that misses a row of the
specification.

.. list-table::
   :header-rows: 1

   * - process, passives
     - supply (V)
     - temperature (C)
     - code
     - row missed
     - figure
   * - tt, typical
     - 1.08
     - 85
     - 28
     - cutoff
     - 1.0619 MHz
   * - ss, wcs
     - 1.08
     - 27
     - 58
     - cutoff
     - 1.0677 MHz
   * - ss, wcs
     - 1.08
     - 50
     - 63
     - cutoff
     - 1.1577 MHz
   * - ss, wcs
     - 1.08
     - 85
     - 63
     - cutoff
     - 1.2222 MHz
   * - ss, wcs
     - 1.20
     - 85
     - 61
     - cutoff
     - 1.1384 MHz
   * - sf, wcs
     - 1.08
     - 85
     - 55
     - cutoff
     - 1.1389 MHz
   * - ff, wcs
     - 1.08
     - 50
     - 62
     - cutoff
     - 1.0919 MHz
   * - ff, wcs
     - 1.08
     - 85
     - 63
     - cutoff
     - 1.1649 MHz
   * - fs, wcs
     - 1.08
     - 27
     - 63
     - cutoff
     - 1.0690 MHz
   * - fs, wcs
     - 1.08
     - 50
     - 63
     - cutoff
     - 1.0751 MHz
   * - fs, wcs
     - 1.08
     - 85
     - 63
     - cutoff, noise
     - 1.1828 MHz, 208.8 uVrms
   * - fs, wcs
     - 1.20
     - 85
     - 63
     - cutoff, noise
     - 1.0916 MHz, 201.6 uVrms
   * - fs, bcs
     - 1.08
     - 85
     - 10
     - cutoff
     - 1.0534 MHz
   * - ff, bcs
     - 1.08, 1.20, 1.32
     - 0
     - 5, 4, 3
     - third harmonic
     - -37.1, -37.0, -36.6 dBc
   * - fs, bcs
     - 1.08, 1.20, 1.32
     - 0
     - 6, 5, 4
     - third harmonic
     - -37.7, -37.8, -37.7 dBc
   * - sf, bcs
     - 1.20, 1.32
     - 0
     - 5, 4
     - third harmonic
     - -37.9, -37.7 dBc

Two rows of the project are missed as well. The code leaves the tuning
window of codes 4 to 59 in every run of the table at code 61 to 63, and at
code 3 with ff transistors and bcs passives at 1.32 V, 0 and 27 C. The
held common mode exceeds 80 mV at ss and fs with wcs passives, 1.08 V and
85 C (106.2 and 82.1 mV). The box does not run fs with typical passives.
The ten limiting corners that CI runs on the schematic (CI run of commit
ab7113d) include it at 1.08 V and 85 C, where the search ends at code 63
with a cutoff of 1.483 MHz and a held common mode of 128.6 mV. Section 10
lists every miss.

5. Calibration
--------------

After rst_n rises the logic waits eight cycles, then decides one bit in ten
cycles, MSB first. The table below gives the cycles of one bit.

=====  =======  ===============================================================
cycle  phase    action
=====  =======  ===============================================================
1      trial    trial bit set, replica reset closed
2, 3   settle   DAC and replica settle with the reset closed
4, 5   step     reset open, the ladder's step drives both cells
6      rest     every replica input at mid; the cells' outputs are exchanged
                on Crep on the falling edge, break-before-make
7, 8   reverse  the step reversed at the inputs, so Crep keeps charging the
                same way while the cells' offset current reverses
9      hold     outputs open, comparator strobed on the falling edge
10     decide   bit kept, or cleared when gm/C is too high
=====  =======  ===============================================================

The two orientations each last 2.5 periods, so the cells' offset cancels
within the bit. The search takes 8 + 6 x 10 + 1 = 69 cycles. At done the
replica is switched off and clamped to the ladder's mid tap, the half-LSB
source is switched on and the code is held until the next reset. The trace
below is the function bench at typical on the extracted core: the code, and
the replica's reading against the reference with its value at each strobe.

.. image:: calibration.png

6. Real-number model
--------------------

The model (``model/cirf_model.sv``) writes the filter as its three node
equations with one cell's Gm and parasitic pole and each node's capacitance
and conductance, and the replica as its own integrator, chopped as cal_sar
drives it. The model bench takes its parameters at each corner from block
simulations on the extracted core: the DAC's current at all 64 codes, and at
four tuning currents the filter's node transfers with a test current into
node 2 (fitted from 50 kHz to 5 MHz) and the chopped replica's reading at the
strobe. The comparator's offset at its operating point comes from its own
trip-point search. The model then runs rtl/cal_sar.sv against its replica,
and one transistor .ac of the whole circuit at the model's code checks its
cutoff.

The parameters at the middle of the table are listed below for each corner.

==========  ==========  ========  ========  =======  =======  =======  =======
corner      itune (uA)  Gm (uS)   pole      C1 (pF)  C2 (pF)  C3 (pF)  G1 (uS)
                                  (MHz)
==========  ==========  ========  ========  =======  =======  =======  =======
typical     11.54       20.44     26.6      6.45     12.40    6.34     3.57
slow        18.01       22.03     34.1      7.01     13.54    6.84     6.03
fast        8.09        17.98     20.7      5.91     11.26    5.84     2.29
==========  ==========  ========  ========  =======  =======  =======  =======

Each row is the table point nearest the current that the calibration chose.
The capacitance of each node stays within 0.5 % over the whole range of
current, while the conductance rises with it.

Before calibration the cutoff spreads as the table below gives, from the
model's sweep of all 64 codes with the half-LSB source off.

==========  ==========  ==========  ===========  ====  ===========  ===========
corner      code 0      code 32     code 63      code  calibrated   transistors
            (MHz)       (MHz)       (MHz)        found (MHz)        (MHz)
==========  ==========  ==========  ===========  ====  ===========  ===========
typical     0.657       1.118       1.271        20    1.0223       1.0238
slow        0.514       0.905       1.037        56    1.0136       1.0097
fast        0.817       1.370       1.606        6     1.0183       1.0183
==========  ==========  ==========  ===========  ====  ===========  ===========

At the reset code the cutoff spreads from 0.905 to 1.370 MHz over the three
corners, and the calibration brings it within 2.3 % of 1.00 MHz at each. The
model's code is the transistor calibration's code at fast, one above it at
typical and one below it at slow.

.. image:: model_sweep.png

A planted slip of the step ladder, whose outer segments are drawn 150 um
instead of 192 um long, makes each replica cell see 12 % too much step. In
the fault run of the same CI run it moved the model's calibrated cutoff to
0.903, 0.914 and 0.935 MHz (slow, typical, fast), outside the cutoff row.

7. Yield run
------------

The mc bench runs 40 fixed-seed mismatch samples at slow, 1.08 V, 85 C on
the schematic blocks. For each sample it measures the DAC, the filter's node
transfers and the chopped replica's reading at two tuning currents, and the
comparator's offset, and the model turns them into a calibrated cutoff.
In the CI run of commit 2e97776 every one of the 40 samples ended at code 63,
with a model cutoff between 0.460 and 1.259 MHz, so the yield is 0 of 40
against the 38 that the specification asks. At that corner the chopped
replica reads 0.369 to 0.379 V at 3 % above the code 63 current, against a
reference of 0.396 V, so the search runs to the top code in every sample. The row is
open, with its cause in section 10.

.. image:: yield.png

8. Calibration logic
--------------------

cal_sar is checked by a self-checking testbench around the model's replica
and comparator (``tb/cal_sar_tb.sv``): 1341 searches over targets from -2
to 65 LSB in steps of 0.05 LSB, the pin sequence of each bit, done within
80 cycles, the replica off and clamped after done, and resets at 11 points
of a search. A reset test (``tb/cal_sar_reset_tb.sv``) counts unknown
outputs after reset in Icarus. A planted decision-polarity slip gives 1352
failures in the fault run of the CI run of commit 2e97776.

The logic goes through the stock OpenROAD flow on sg13g2_stdcell at 10 MHz
(``flow/run.sh``), timed at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) libraries with a 5 % derate. The results of the same CI run are
listed below.

=====================  =====================================================
figure                 value
=====================  =====================================================
route violations       0
worst setup slack      9.64 ns
worst hold slack       0.114 ns
cell area              2,468 um^2
block area             14,335 um^2 (die of the flow's floorplan)
=====================  =====================================================

9. Area
-------

The drawn core measures 764.7 x 336.7 um (257,500 um^2, CI run of commit ab7113d). Its capacitor array
holds 110 MIM units of 0.5 pF, two trim units and a ring of dummies, and
takes about half of the area. The core carries 7.43 pF of extracted wiring
capacitance. The DAC, bias, replica control and comparator are not drawn.
Their devices take about 11,000 um^2 (10,000 um^2 of it the comparator's and
the ladder's MIM and rppd), so with twice that for their layout and the
logic's 14,335 um^2 the whole IP is estimated at about 0.28 mm^2. The core's
layout is shown below.

.. image:: layout.png

10. Open items
--------------

Every item below stands in ``signoff/pending``, which gives the figures of
the ten limiting corners that CI runs. The figures here come from the
schematic, in ``make box`` and the CI run of commit ab7113d, and the box
record (``doc/box_record.txt``) names each run of ``make box`` that misses.

* The yield row, and the cutoff row at typical transistors, 1.08 V and
  85 C, at slow transistors with wcs passives and 1.08 V from 27 C, at slow
  transistors with wcs passives, 1.20 V and 85 C, with wcs passives at
  1.08 V at the other process corners and at fs, 1.20 V and 85 C, and at fs
  with bcs passives, 1.08 V and 85 C. The chopped replica reads low at high
  current, so the search runs high, up to code 63 and 1.222 MHz at slow
  transistors, 1.08 V and 85 C, where the filter's common-mode loops ring,
  and 1.483 MHz at fs with typical passives.
* The third harmonic at ff, fs and sf transistors with bcs passives at
  0 C, -36.6 to -37.9 dBc against -38 dBc.
* The noise row at fs with wcs passives and 85 C (208.8 and 201.6 uVrms at
  1.08 and 1.20 V), and the project's held common mode and tuning window
  at the runs that section 4 names.
* Budgets of the design review and the plan not met yet: the cell's output
  resistance and swing margins, the replica's common mode over the window,
  the spread of the exchange loss, the DAC's step at the lowest code used and
  the 180 uVrms noise budget at one crossing.
