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

The table below gives each row of the specification with its result, from
the ``signoff run`` of commit bc637e9. The core (cells, capacitors, CMFB and
replica) is simulated from its extracted layout, and the DAC, bias, replica
control and comparator from their schematics. The calibration logic is
co-simulated where the row says so. The calibrated codes were 19 at typical,
57 at slow and 6 at fast.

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
     - 1.0141
     - 1.0130
     - 1.0183
     - met (stretch 3 % met)
   * - whole circuit: gain at 1 MHz against 100 kHz (dB)
     - -3.73 to -2.42
     - -2.862
     - -2.877
     - -2.819
     - met
   * - calibration time (cycles of 10 MHz)
     - at most 80
     - 68.3
     - 68.3
     - 68.3
     - met
   * - third harmonic, 200 kHz, 200 mVpp (dBc)
     - at most -38
     - -50.1
     - -50.7
     - -46.5
     - met (stretch -44 met)
   * - input noise, 10 kHz to 1 MHz (uVrms)
     - at most 200
     - 147.9
     - 161.5
     - 154.2
     - met
   * - supply current, replica off (uA)
     - at most 300
     - 249.7
     - 
     - 
     - met
   * - common-mode loop phase margin, least of six (deg)
     - at least 45
     - 58.7
     - 60.1
     - 57.5
     - met
   * - bias current 2 us after the supply ramp (uA)
     - at least 2
     - 4.54
     - 3.32
     - 6.74
     - met
   * - replica input offset, sigma of 30 samples (mV)
     - at most 1.5
     - 0.046
     - 
     - 
     - met
   * - comparator offset, sigma of 30 samples (mV)
     - at most 3
     - 1.97
     - 
     - 
     - met
   * - integrator phase at 1 MHz, node 2 (deg)
     - -93 to -87
     - -91.06
     - -89.72
     - -91.82
     - met
   * - core alone, extracted: node-2 integrator phase (deg)
     - -93 to -87
     - -91.15
     - -89.85
     - -91.92
     - met
   * - model agreement, yield, logic bench, reset test, flow
     - 
     - 
     - 
     - 
     - not built, pending

Beyond the three corners the calibration was run at the crossings of the
ranges on the schematic (``make crossings`` of the same commit). It holds the
cutoff within 2.4 % at fast transistors with 1.08 V and at both crossings of
passives against transistors. At slow transistors, 1.08 V and 85 C the
search pins at code 63 and the cutoff falls to 0.489 MHz, so the block does
not yet work there.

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

The drawn core measures 737.8 x 335.1 um (247,000 um^2). Its capacitor array
holds 110 MIM units of 0.5 pF, two trim units and a ring of dummies, and
takes about half of the area. The core carries 7.3 pF of extracted wiring
capacitance. Its layout is shown below.

.. image:: layout.png
