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

3. Performance
--------------

The table below gives each row of the specification with its result. Every
figure is simulated on the schematic (transistors, estimated wire loads and
junction areas) with the calibration logic co-simulated where the row says
so, and names its bench. The core is not drawn yet, so no figure is
extracted, and the real-number model is not built yet.

Figures are from the ``signoff run signoff/cirf.toml`` of commit 0fa410d, schematic. The calibrated codes were 17 at typical, 58 at slow and 4 at fast.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow
     - fast
     - status
   * - cutoff after calibration (MHz)
     - 0.95 to 1.05
     - 1.0086
     - 1.0095
     - 1.0176
     - met (stretch 3 % met)
   * - whole circuit: gain at 1 MHz against 100 kHz (dB)
     - -3.73 to -2.42
     - -2.93
     - -2.90
     - -2.83
     - met
   * - calibration time (cycles of 10 MHz)
     - at most 80
     - 62.3
     - 62.3
     - 62.3
     - met
   * - third harmonic, 200 kHz, 200 mVpp (dBc)
     - at most -38
     - -50.3
     - -59.0
     - -46.1
     - met (stretch -44 met)
   * - input noise, 10 kHz to 1 MHz (uVrms)
     - at most 200
     - 188.3
     - 210.0
     - 194.1
     - missed at slow, pending
   * - supply current, replica off (uA)
     - at most 300
     - 166.7
     - 
     - 
     - met
   * - common-mode loop phase margin, least of six (deg)
     - at least 45
     - 69.6
     - 70.6
     - 66.6
     - met
   * - bias current 2 us after the supply ramp (uA)
     - at least 2
     - 4.83
     - 3.52
     - 7.21
     - met
   * - replica input offset, sigma of 30 samples (mV)
     - at most 1.5
     - 7.27
     - 
     - 
     - missed, pending
   * - comparator offset, sigma of 30 samples (mV)
     - at most 3
     - 1.97
     - 
     - 
     - met
   * - integrator phase at 1 MHz (deg)
     - -93 to -87
     - -90.42
     - -88.92
     - -91.06
     - met
   * - model agreement, yield, logic bench, reset test, flow
     - 
     - 
     - 
     - 
     - not built, pending

The calibrated response at the three corners is shown below.

.. image:: response.png


4. Operation
------------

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
source is switched on and the code is held until the next reset.

5. Area
-------

The core is not drawn yet. Its capacitor array holds 76 MIM units of 0.5 pF
(about 25,000 um^2 of MIM before spacing and dummies), which will dominate the
area.
