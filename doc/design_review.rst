.. ============================================================================
.. design_review.rst  Review findings of the CIRF plan and their tests
.. ============================================================================

CIRF design review
==================

1. Method
---------

Figures in sections 2 and 3 are from the sign-off run of commit 0fa410d on
the schematic unless a bench and corner are named. Section 4 gives its
figures from the sign-off run of commit bc637e9 on the extracted core, and
from ``make review`` and ``make crossings`` of the same commit on the
schematic (doc/review_record.txt, doc/crossings_record.txt).

The plan was read against the specification by reviewers who had no part in
it and who were given only the requirements and the plan. Each finding below
was worked through as a concrete case at the worst corner, with real loads,
and recomputed by hand. No finding was simulated at review time. Findings are
kept here with the fix taken and the test or run that covers them, and a
finding whose test fails stays in the table with its result.

2. Findings of the first review
-------------------------------

The table below lists every finding of the first review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it, and its result
   * - DR-1
     - fatal
     - The DAC range is too narrow for the slow corner, so the search pins at
       the top code with the cutoff near 0.95 MHz.
     - The DAC is I_lsb (B + code) with B set from measurement. The measured
       spread of the current needed between corners is 5.1:1 (Gm follows the
       tail current as I^0.27 and the bias current falls at slow), so B is 9
       and the core's tail diode is 1.8 units wide.
     - ``gm_sweep`` and ``dac_sweep`` (``make review``); code printed by the
       function and calibrated benches: 17 at typical, 58 at slow and 4 at
       fast, inside the window of 4 to 59 with no margin left at fast.
   * - DR-2
     - fatal
     - The 200 mV step compresses one cell by 5 to 8 %, so the search sets the
       filter high at fast.
     - The replica has two cells, each across one 100 mV segment, and Crep is
       set from the replica's transistor reading (8 units per side).
     - ``gm_transfer`` (``make review``); calibrated bench at fast: cutoff
       1.018 MHz.
   * - DR-3
     - serious
     - Finite output resistance makes the replica read low against the filter.
     - Cascoded output sinks. The cell reaches 3.3 Mohm per side at typical,
       short of the 6 Mohm budget, because the PMOS mirror output limits it.
       Crep is trimmed against the real reading.
     - ``replica`` bench (step reading 404 mV at typical) and the calibrated
       cutoff at every corner. The output resistance budget is still open.
   * - DR-4
     - serious
     - Low output resistance at node 1 lowers the DC gain and the phase of a
       replica-only bench hides it.
     - The integrator bench calibrates first and measures at the code found.
     - Calibrated .ac DC gain (-0.65 dB at typical, -0.92 dB at slow,
       -0.60 dB at fast); ``integrator`` bench at the calibrated code.
   * - DR-5
     - serious
     - With one pair taking both replica outputs, a replica CM error moves the
       trip point by about twice its value.
     - Pairs by polarity, replica CMFB referenced to mid, long input devices.
     - ``comparator_cm`` at every corner: the first cut shifted by about 3 mV
       for 10 mV at slow. With pair 1's tail copied from the pair 2 gates the
       shift is at most 0.5 mV at every corner.
   * - DR-6
     - fatal
     - A replica enabled only after reset slews its CM and the MSB is judged
       with the CMFB saturated.
     - Replica enabled during reset, clamped to mid while disabled.
     - Function bench prints the replica CM against mid at the first window:
       -7.4 mV at typical, -0.8 mV at slow, -19.8 mV at fast. Fast is outside
       the 10 mV allowed and is still open.
   * - DR-7
     - serious
     - Reset released at the end of the supply ramp leaves the bias short of
       its current during the MSB window.
     - rst_n is held low 5 us after the supply ramp.
     - Function bench starts from a 1 us ramp and releases rst_n 5 us later at
       every corner, and calibrates (gain at 1 MHz -2.93, -2.90 and -2.83 dB).
   * - DR-8
     - serious
     - Minimum-length switches do not conduct between 0.45 and 0.85 V at slow,
       0 C.
     - Long-channel transmission gates.
     - ``switch_sweep`` at slow (``make review``): reset gate at most 8.8 kohm,
       reset residue well under 0.5 mV.
   * - DR-9
     - serious
     - One CMFB design for four unlike loops leaves node 1 with little margin.
     - Each node's CMFB share and diode are sized for its own loop.
     - ``cmfb`` bench breaks the four loops at every corner (least margin
       66.6 degrees, node 2 at fast).
   * - DR-10
     - minor
     - The truncating search leaves up to 1 LSB of error.
     - Half-LSB source switched on at done.
     - Logic bench around the model, not built yet and listed as pending.


3. Findings of the second review
--------------------------------

A second reading of the plan and the specification gave the cases below,
each checked here by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - case
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it, and its result
   * - 1
     - serious
     - At power-up every filter node can sit at 0 V. Node 1 rises only if the
       tuning-line share of its sinks is below one half.
     - The tuning-line share of each sink is 35 % and each CMFB amplifier is
       biased from vbn, so its share tracks the tuning current.
     - ``core_startup`` from 0 V nodes at every corner and with mismatch
       samples at typical: every node settled at vcm.
   * - 2
     - serious
     - Simple mirrors cannot meet the pole, output resistance and offset
       budgets together, so the replica offset misses 1.5 mV.
     - Degenerated PMOS mirrors lower the offset. A replica chopped within
       each bit cancels it, but has not landed (design notes 2.9).
     - ``replica`` bench over 30 samples at typical: 7.27 mV sigma with the
       first cell, 4.85 mV with degenerated mirrors, against the 1.5 mV limit.
       Still open.
   * - 3
     - serious
     - The CM loops were to be measured at the typical code, not at the
       calibrated current.
     - The ``cmfb`` bench searches the tuning current that sets 1.00 MHz at its
       corner and breaks the loops there.
     - ``cmfb`` bench at every corner, with the replica loop also at the code 0
       and code 63 currents: least margin 69.6 degrees at typical.


4. Findings of the review of the revision
-----------------------------------------

The revision (chopped replica, swing and tracking, tuning range, noise and
the drawn core) was read again before it was built. The table below lists
each finding with the run that covers it and its result.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - finding
     - fix
     - test or run that covers it, and its result
   * - DR-11
     - fatal
     - The charge of the cell side carried across Crep at the exchange moves
       with the passive crossings, and long switches add channel charge
       that no trim holds.
     - Switches 0.3 um long, sized from a resistance sweep. The cell outputs
       are shorted in the exchange gap, so their charge is dumped rather
       than carried (design notes 2.14, 2.20).
     - ``switch_sweep`` at slow: at most 8.84 kohm on the reset switch and
       6.83 kohm on the input and exchange switches. Calibrated cutoff at
       slow transistors with bcs passives 1.0148 MHz and at fast with wcs
       passives 0.9765 MHz (``make crossings``). The chopped reading sits
       1.44 to 2.55 % below the unchopped one over corners and codes, a
       spread of 1.1 % against the 0.3 % budget. Open.
   * - DR-12
     - serious
     - Reversing the step at mid-window has no partner edge, which costs 3
       to 7 % at slow.
     - One idle period at mid between the halves, the exchange on its
       falling edge, 10 cycles a bit and 69 in all.
     - ``replica_codes``, chopped against unchopped at codes 4, 17 and 59:
       -1.67, -1.96 and -2.46 % at typical, -1.44, -1.71 and -2.21 % at
       slow, -1.96, -2.28 and -2.55 % at fast. The calibration takes 68.3
       cycles at every corner.
   * - DR-13
     - fatal
     - Four cells at 50 mV with Crep doubled read half the reference, so
       the code pins at 63.
     - Two cells at 100 mV each with Crep of 11 units and a trim per side.
     - Calibrated codes 19, 57 and 6 at typical, slow and fast, with cutoffs
       of 1.0141, 1.0130 and 1.0183 MHz on the extracted core. The slow, hot
       crossing still pins at 63 (0.489 MHz, design notes 2.21). Open there.
   * - DR-14
     - serious
     - With the exchange switches in the replica's path the core has no
       replica integrator to measure, and a long switch lags 5 to 7 degrees.
     - The integrator rows measure the filter's node-2 integrator,
       V2/(V1 - V3), and the exchange switches are drawn in cirf_core.
     - ``core_integrator`` of the extracted core: -91.15, -89.85 and
       -91.92 degrees at typical, slow and fast. ``integrator`` at the
       calibrated code: -91.06, -89.72 and -91.82 degrees. The ``cmfb``
       bench with the switches in the replica loop: least margin 57.5
       degrees at fast.
   * - DR-15
     - minor
     - Cells left on Crep from the window's close to the strobe integrate
       their offset with no partner.
     - Outputs held open from the window's close until the next reset.
     - ``replica`` over 30 samples at typical on the extracted core: 0.046 mV
       sigma (0.196 mV mean, the same in every sample).
   * - DR-16
     - minor
     - Degeneration alone brings the worst crossing only to about
       195 uVrms against the 180 uVrms budget.
     - Cu of 6 pF per side with its current, and a pair degeneration of
       23 kohm. The mirrors stay undegenerated (design notes 2.11).
     - Calibrated noise of 147.9, 161.5 and 154.2 uVrms at typical, slow and
       fast on the extracted core, 129.6 at slow with bcs passives and 181.6
       at fast with wcs passives (``make crossings``), against the budget of
       180. Open at that crossing.



5. Findings of the review for low supply and heat
-------------------------------------------------

The revision for low supply and heat (operating window, one operating
point, range, noise and current, the model at the yield corner, CI) was read
before it was built. The table below lists each finding with the run that
covers it and its result. Findings whose run belongs to the redesign of the
cell's operating window are marked open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - finding
     - fix
     - test or run that covers it, and its result
   * - DR-17
     - serious
     - A common mode taken from a stack biased from itune would step at each
       trial of the search, and mid would follow it within the window.
     - The stack is to be biased from the bias_gen reference, with the
       reference 400 mV about vcm at the pins. vcm is still the rppd
       divider, which does not step.
     - The calibrated bench prints mid - vcm (``mid_vcm_mv``) and the
       replica common mode at the first window. In the clean-clone CI run of commit ab7113d (extracted core), mid - vcm is -0.013, -0.020 and -0.017 mV and the replica common mode +10.0, +25.6 and -1.1 mV at typical, slow and fast. Open until vcm
       comes from the stack.
   * - DR-18
     - fatal
     - Moving the common mode only trades tail margin against high-side
       margin, and the cause of the replica's under-read was not shown.
     - The under-read is measured before anything is sized.
     - ``make window`` (doc/window_record.txt, schematic): at 1.08 V, 85 C
       and wcs passives the reading tracks the filter within 0.5 % at code
       4, and is 3.8, 0.1 and 7.2 % low at code 30 and 21.1, 13.8 and
       25.3 % low at code 59 at ss, sf and fs. The input branch (diode
       load, pair and tail) runs out first, 134, 61 and 117 mV short at code
       59 (design notes 2.22). The sizing is open.
   * - DR-19
     - serious
     - Noise, headroom and current share one budget at the worst corner of
       the box, and degeneration spends headroom that 10.1 does not have.
     - One budget, with Cu and the current per Gm as the levers.
     - ``make box`` prints the calibrated noise at every run of the box
       (doc/box_record.txt). 86 of 108 runs meet every limit; the noise row is missed only by fs with wcs passives at 85 C (208.8 uVrms at 1.08 V, 201.6 at 1.20 V), and 22 runs exceed the 180 uVrms aim. The budget is open.
   * - DR-20
     - serious
     - A pull-up referenced to vcm does nothing at power-up, and the
       replica CMFB's slow path drew about 1.5 uA when disabled and woke
       from an arbitrary state.
     - cm_pullup, referenced to vbp, lifts each filter node side (design
       notes 2.23). The slow path's capacitor is split and preset while the
       replica is disabled, which cuts Mfy (design notes 2.24).
     - Startup bench from the supply ramp at code 63: at typical, slow and fast the filter nodes settle within 10 mV before the earliest reset release (not at fast_low and fs_hot, design notes 2.23), and the held .ac at ss, 1.08 V, 85 C, wcs, code 63 no longer collapses (node 2 at 0.55 V, design notes 2.23). The replica still moves 15.9 and 26.1 mV after the release at typical and slow (7.3 at fast, extracted core, CI run of commit ab7113d), so startup_settle is open. The slow path draws 0.01 to 5.3 nA while disabled, against 1.1 to 1.9 uA before (design notes 2.24).
   * - DR-21
     - serious
     - A standing pull-up current is not chopped on the replica's Crep side,
       and on the filter nodes it adds a common-mode path and noise.
     - The clamps carry a few nA within 100 mV of the normal common mode,
       and the replica has no pull-up.
     - Pull-up current at the end of the startup bench: at most 0.06 nA at
       typical, slow and fast, and at most 4 nA at the limiting corners
       where the filter settles (schematic). In the CI run of commit ab7113d the replica offset row could not be judged, because one sample found no operating point, which a node shunt has mended since; the yield run is still 0 of 40, for the reason of DR-18, and the cmfb bench gives 59.7, 60.7 and 58.6 degrees (extracted). Calibrated noise is 147.9, 161.7 and 154.3 uVrms.
   * - DR-22
     - serious
     - A healthy node sits up to about 20 mV from vcm, so a 10 mV check
       against vcm fails a working filter.
     - Each node is compared with its own settled value (10 mV) in the
       startup bench and with its loop's reference (80 mV) in every held
       bench.
     - Rows held_common_mode and model_common_mode (held .ac and tone
       start), startup_settle and startup_common_mode, and the cmfb bench's
       own check of each loop. In the CI run of commit ab7113d the held benches read at most 26.5 mV (calibrated) and 27.2 mV (model) at the three corners, and 128.6 mV at the worst limiting corner (fs_hot_typical, code 63), where the nodes rest low but do not collapse.
   * - DR-23
     - serious
     - Three transients of the whole circuit at each corner left CI near
       230 CPU-minutes.
     - One transient a corner gives every whole-circuit figure, the clock
       runs only around the calibration, and the calibrated bench restores
       ngspice's trtol of 7 (design notes 1.5).
     - .ci/run prints its wall and CPU time. The clean-clone run of commit ab7113d took 30 min 36 s while other simulations shared the machine, and its CPU time went unprinted through a fault in .ci/run, mended since. The clean-clone run of commit 42e0f82 took 22 min 03 s on 8 cores and 131.8 CPU-minutes, within the 25 minutes and 180 CPU-minutes allowed and the 150 aimed at.
   * - DR-24
     - minor
     - An LSB of 2.5 % at code 4 caps the span over codes 4 to 59 near
       5.2:1, which the landed core already fills.
     - B and the Gm exponent are set from both ends together.
     - The model's 64-code sweep and the calibrated codes at the ends of the
       box: codes 3 to 63 over the box, 3 to 6 with fast NMOS and bcs passives in the cold and 55 to 63 with wcs passives at 1.08 V and heat (make box). Open until the cell is resized.
