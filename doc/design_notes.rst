.. ============================================================================
.. design_notes.rst  Design failures met on CIRF, with cause and fix
.. ============================================================================

CIRF design notes
=================

Each entry records a failure met while building CIRF, what caused it and how
it was fixed. Entries are grouped by block.

1. Calibration logic and co-simulation
--------------------------------------

1.1 Logic outputs stuck at zero
   The first co-simulated run left every output of cal_sar at 0. ngspice
   lowers the case of the ``sim_args`` path, so a ``.vvp`` file in a folder
   with capitals was not found, and d_cosim went on without it. The image is
   now linked into each run folder under a lower-case relative name.

1.2 A second analysis in one ngspice process
   After ``reset``, or a ``.control`` run that followed a dot ``.tran``,
   d_cosim reported no ports and the logic stayed at 0, because the Icarus
   runtime starts only once per process. Every co-simulated deck now runs one
   analysis, and a command bench runs its calibration and its held-code
   analyses in separate ngspice processes.

1.3 Analyses run twice
   A deck with dot ``.meas`` lines and a ``.control`` block ran its analysis
   twice under ``ngspice -b``. The function bench keeps its analysis and its
   measures inside ``.control``.

1.4 Untested bad input
   A deliberate slip in the reader showed that a record holding ``nan`` was
   never tested on its own, because the test record was also too short. The
   bad-input cases are now corruptions of an otherwise valid record.

1.5 Calibration transient too slow for CI
   CI took 35 min 53 s on eight cores (clean clone of commit f322f5d),
   about 230 CPU-minutes, because three transients of the whole circuit ran
   at each corner and each was slow. ngspice cuts trtol from 7 to 1 for any
   circuit with XSPICE devices, and the clock ran from 50 ns, so its edges
   forced short steps through the 5 us of wake. One transient a corner now
   gives every whole-circuit figure, the clock runs for 95 periods from ten
   periods before the reset release, and the calibrated bench sets
   ``xtrtol`` back to 7. At typical on the schematic (``signoff sim`` on a
   shared machine) the old calibration to 13.5 us took 17,198 steps and
   340 s. The new transient to 25.5 us, with the tones, took 17,724 steps
   and 266 s with the clock gated, and 12,048 steps and 196 s with
   ``xtrtol`` as well. The last two gave the same figures to four digits
   (code 15, 68.3 cycles, -3.031 dB at 1 MHz, 218.4 uA).

2. Filter core
--------------

2.1 Low output resistance of the sinks
   Plain NMOS sinks gave about 2 Mohm per side, because the NMOS Early
   voltage of this kit stays at 3 to 10 V even at L = 8 to 16 um. The sinks
   are cascoded from vbn, which brings them to about 17 Mohm at 4 uA.

2.2 Output resistance short of its budget
   The cell reaches 3.3 Mohm per side at typical against 6 Mohm, because the
   PMOS mirror output limits it. A self-cascoded PMOS output put the lower
   device in triode and cost 15 to 50 % of Gm, so it was taken out, and a
   longer mirror moves the mirror pole into the integrator's phase budget.
   A separate PMOS cascode bias is the remaining fix. Still open.

2.3 Cell offset of 4.3 mV
   Degeneration makes Gm about a quarter of the pair's gm, so the mismatch of
   the PMOS mirrors and of the sinks counts several times at the input. More
   load area collides with the mirror pole and the vcmfb pole. Still open, and
   the reason why the replica offset misses its row.

2.4 Common-mode error of 37 to 59 mV
   The error amplifier's gain to vcmfb is near 1, so a CMFB diode sized apart
   from the shares it feeds shows up directly as common-mode error. The diodes
   are now sized per node and the tuning share is 35 %, which leaves 1.4 to
   3.7 mV at typical.

2.5 Tuning current out of the DAC's range
   The first core mirrored itune by five tail units and needed 18.5 uA at
   typical, which pinned the search at code 60. The current needed spreads
   5.1:1 between the corners, because Gm follows the tail current only as
   I^0.27 and the constant-gm current falls at slow where the cell needs more.
   The tail diode is now 1.8 units and the DAC's base 9 units, which puts the
   codes at 17 (typical), 58 (slow) and 4 (fast).

2.6 Common-mode loop copy broken at the wrong place
   The node 3 loop read a loop gain of -106 at 1 kHz. The cell fed from its
   own node returns common mode with positive sign through tails of low output
   resistance, and breaking only at vcmfb left that unstable node inside the
   loop. The cmfb bench now breaks every common-mode path at the node, which
   gives +77 and 80 degrees at typical. The real core is stable, as a
   common-mode step on every node shows at every corner.

2.7 Bench operating points
   The large-inductor break settled only in a transient operating point and
   latched the loops at 1.15 V, and an unclamped bench CMFB law found an
   operating point with vcmfb at -6 kV. The loops are broken by injection, and
   the bench law is a clamped tanh.

2.8 Input noise above its limit at slow
   The calibrated bench reads 211 uVrms at slow against 200. The PMOS mirrors
   of every cell are the largest source, with a gm about five times the cell
   Gm and half of their noise flicker. A longer mirror took drain voltage from
   the input pair, and a larger one halved the mirror pole, whose lag the
   replica does not see, so the cutoff rose 4.6 %. 4 kohm of rppd in each
   mirror source gave 185.5 uVrms at slow and 3.8 Mohm of output resistance,
   and 6 kohm failed HD3 at slow. With the degeneration the cmfb bench found
   no operating point at two corners, so it was taken out again. Still open.

2.9 Chopping the replica loses charge at the swap
   A replica chopped within each bit, with its step and its cell outputs
   swapped after two periods, cancels the cells' offset (1.16 mV sigma at
   typical against 7.27 mV). At the swap the cells' own output capacitance
   carries charge across, and the step reading fell by 22 % when the swap ended
   with the window. Holding the swap until the replica reset closes leaves an
   11 % loss, which the Crep trim must absorb, and one fast mismatch sample
   failed its operating point. The chopped replica has not landed.

2.10 Common-mode loops measured on copies of the core
   The cmfb bench held its own copy of every node's cells, capacitors and
   CMFB, so each change to the core had to be made twice, and its operating
   point was found only by ngspice's transient fallback. cirf_core now brings
   out the sense side of each loop (its CMFB and any cell fed from its own
   node) as ports, which cirf_analog ties to the node. The bench breaks each
   loop at those ports on the core itself, with vcm node sets, and finds its
   operating point directly.

2.11 No room for mirror degeneration at 1.08 V
   The planned 0.12 V of rppd in the PMOS mirror sources does not fit beside
   the high-side margin. At 1.08 V the high-side output at mid + 200 mV
   leaves the mirror 0.232 V, while the model's saturation voltage is about
   0.1 V even in weak inversion and 0.15 to 0.2 V at the cell's current. A
   wider mirror lowers it but pulls the mirror pole to 10 to 25 MHz, a lag
   the replica does not see. The mirrors are left undegenerated, and Cu was
   raised to 6 pF with a lighter pair degeneration instead. The high-side
   margin at slow, 1.08 V is still short of 100 mV (27 mV at 0 C).

2.12 Noise set by the current spread, not by the device size
   With gm*R/2 = 1.1 the wcs corners needed 2.2 to 3 times the typical
   current, because Gm saturates towards 2/R, and the mirror noise grew with
   that current. A degeneration resistor of 23 kohm (gm*R/2 = 0.75 at
   typical) brought the worst crossing to 186 uVrms. A larger pair gave
   168 uVrms but an HD3 of -32 dBc, and a 48.5 um resistor gave -39.2 dBc at
   slow transistors with bcs passives but 198 uVrms at fast transistors with
   wcs passives and a slow code above 63, so both were reverted.

2.13 Sinks that cannot be degenerated
   Degenerating the output sinks means dropping the cascode (about 2 to
   4 Mohm per side) or biasing the cascode gate above vbn. The cell has no
   such bias port, and the cascode source already sits at the sink's
   saturation voltage, so the sinks stay undegenerated. A separate cascode
   bias, or a common mode nearer 0.5 VDD, are the remaining routes to the
   6 Mohm output resistance and the swing margins.

2.14 Where the chopped replica's charge went
   A deck that stops at the exchange (typical) shows the reading fall from
   206.7 to 196.7 mV within 5 ns of it. The charge on the cell-side
   capacitance (the cells' output devices and the switches) crosses from one
   side of Crep to the other. With 10 um switches carrying about 0.9 pF of
   channel the same mechanism gives about 12 % of the reading, which matches
   the 11 % lost by the first chopped trial. The switches are now 0.3 um
   long, which gave the least resistance for its channel charge in a length
   sweep, and Cp is 105 to 125 fF a side, about 80 fF of it the cells' own
   output devices.

2.15 Latching non-overlap stage
   A cross-coupled NOR non-overlap stage made the cmfb bench's operating
   point fail at code 0 (timestep too small). It was replaced by a stage
   without feedback, in which a side closes only when swap and its copy
   through two slow inverters agree.

2.16 Input charge lost at the step edges
   Each step opening drew the cells' input charge through the ladder tap's
   37.5 kohm, but each close returned it straight to the stiff mid node. That
   cost 1.5 % of the reading at typical, twice the plain window's loss,
   because chopping doubles the step openings. Each rest path to mid now has
   27 kohm of rppd, which brings the net to about 0 at typical.

2.17 Exchange gap too long
   The gap between the two sides of the exchange was 3.66 ns at slow,
   1.08 V, 0 C with 2 um slow inverters. At 1.5 um it is 2.3 ns.

2.18 Replica common mode below mid at fast
   The replica's CMFB copied the filter's, whose gain to vcmfb is near 1
   with no integrator. It left the replica common mode 23 mV below mid at
   fast and 7 mV below at typical. A single high-gain loop needed over 6 pF
   of zero capacitor to reach 45 degrees. The replica CMFB now keeps that
   amplifier as its fast path, so vcmfb still follows vbn at each code
   step, and adds a slow integrator on a 2 pF capacitor that trims the
   rest through one PMOS. The replica_cm review run at fast (commit
   15d98d7) then read -5.2 mV at the first window and 10.7 mV at worst over
   it, but 26.2 mV over the second window, so the window budget of 10 mV is
   still missed.

2.19 Mid lifted at each step edge
   The rest gates inject about 1 fC each into mid through the 27 kohm rest
   resistors, which lifted mid by 18 mV for a few ns at every step edge. A
   1 pF MIM capacitor on mid holds it.

2.20 Charge of the cell side carried across Crep
   At the exchange the differential charge on the cell side (the cells'
   output devices and the switches) was carried from one side of Crep to
   the other. The cell outputs are now shorted together from the moment
   straight opens until one slow stage before crossed closes, which dumps
   that charge instead and halves the loss. The replica_codes runs of
   ``make review`` still read the chopped replica 1.4 to 2.4 % below the
   unchopped one, which the Crep trim absorbs at typical but which moves by
   1 % over corners and codes.

2.21 Yield corner out of reach
   At slow transistors and wcs passives, 1.08 V and 85 C the search still
   pins at code 63. The cells need more current there than at any sign-off
   corner, and at that current the tails leave saturation with the input
   common mode at 0.6 VDD less the step (cell_swing at slow and code 59
   current: tails 34.5 mV out, high side 13.3 mV in). Gm then falls as the
   current rises, and the search runs away to the top code. Three changes
   aimed at this corner have not reached it: the cell widened 1.2 times
   with a lighter degeneration, the chopped replica with its own
   integrating CMFB (fc 0.632 MHz, code 63, ``signoff sim`` of commit
   15d98d7), and the DAC range widened for the extracted core (fc
   0.489 MHz, code 63, ``make crossings`` of commit bc637e9, since the top
   code now carries more current). The supply can hold the mirror, pair,
   tail and sink only if each gives less of its headroom to current, which
   needs a cascode bias of its own for the sinks and wider tails, or less
   current per Gm with a lighter degeneration and the HD3 it costs.

   The model and its yield run (CI run of commit 2e97776) showed which part
   fails there. The chopped replica reads 0.369 to 0.379 V over the 40
   samples at 3 % above the code 63 current, against a reference of
   0.396 V, so no code reaches the trip point. The filter alone at that current works, but the whole circuit
   held at code 63 has two operating points, and the one ngspice finds has
   the filter's common mode collapsed (node 2 at 0.17 V, outputs at 8 mV),
   which is where the 0.489 MHz and -11 dB come from. At 11 uA a tail and
   with the replica at full swing the tails are 74 mV, the pair 9 mV and
   the high-side mirror 27 mV below saturation.

   A fourth attempt, run on the schematic only in a copy of the netlists of
   commit af5e93e and not yet in the design, calibrates there: tails, sinks,
   the core's bias diode and every device on vbn and vcmfb 1.5 times wider,
   loads 14.4u/1.5u, the pair 7.2u/4u, the degeneration 38 um long
   (19.4 kohm) and a DAC base of 5 units. ``signoff sim`` of the calibrated
   bench gave code 43, 1.008 MHz, -56.9 dBc and 191.6 uVrms at slow_hot,
   -38.4 dBc at slow_bcs, and 0.991, 0.993 and 0.984 MHz at typical, slow and
   fast. The cmfb bench then has no value at typical, because its code-0
   replica loop latches with the replica's common mode at 0.05 V, and the
   drawn core, the mc run and the swing margins of the plan are not yet run
   with it.

2.22 Replica under-read at low supply and heat
   The replica_window runs of ``make window`` (working tree of commit
   f322f5d, schematic) read the chopped replica at its strobe with the
   controls of the first cal_sar window, and set the reading against the
   filter's own .ac cutoff at the same code, half-LSB source off in both.
   The tracking error, (reading/reference)/(fc/1.00 MHz) - 1, is +0.16 % at
   typical and code 15, the code that the calibration finds there on the
   schematic. Its values at 1.08 V, 85 C and wcs passives are given below.

   ====  =======  =======  =======
   code  ss       sf       fs
   ====  =======  =======  =======
   4     +0.01 %  +0.33 %  -0.44 %
   30    -3.78 %  -0.08 %  -7.23 %
   59    -21.1 %  -13.8 %  -25.3 %
   ====  =======  =======  =======

   The filter is at 0.88 to 0.90 MHz at code 30 and 1.12 to 1.18 MHz at
   code 59, while the replica reads 336 and 368 mV at ss and 328 and 331 mV
   at fs against 396 mV, so no code up to 59 trips there. The first device
   out of saturation at the end of the window is the pair transistor on the
   upper input (mid + 99 mV). At code 30 it is 94 mV out at fs and 72 mV at
   ss, but 20 mV at sf, where the reading still tracks. The tails follow
   (27 mV out at ss, 19 mV in at fs), and the high-side mirror outputs keep
   16 to 29 mV. At code 59 the tails are 82 to 121 mV out, the pair 70 to
   140 mV and the mirror outputs 1 to 37 mV.

   The chain of the architecture's section 10.1 at ss and code 59 is 292 mV
   of tail V_DSsat, 99 mV of input swing, 377 mV of pair V_GS, 173 mV of
   output swing and 280 mV of mirror V_SDsat, 1221 mV against 1080 mV. At
   code 30 it still closes at fs (+47 mV) and at ss misses by 4 mV, so it
   does not explain fs. The input branch does. The diode load, the pair and
   the tail are stacked from vdd, and the input common mode only shares
   their slack between pair and tail. At code 30 the branch keeps 23 mV at
   ss and 44 mV at fs, but the upper input hands it all to the tail. At
   code 59 it needs 1214 mV at ss (664 mV of diode V_SG, 258 and 292 mV of
   pair and tail V_DSsat) and is 134, 61 and 117 mV short at ss, sf and fs.
   The under-read is therefore the input branch compressing under the
   replica's step, and not its output swing. The levers are the diode
   loads' V_SG and the tails' V_DSsat at the 85 C current, and a smaller
   step per cell, since no common mode recovers what the branch lacks.

2.23 Second operating point with the filter collapsed
   The filter's cells take their input common mode from the node before,
   and each CMFB can only release its sinks, while the 35 % tuning share of
   every output sink stays on. A node that rests near 0 V therefore turns
   off the pairs and mirrors of the cells it feeds, and nothing lifts it
   again. A held .ac deck built like the held benches (code 63, half-LSB
   source on, replica off), run by hand on the netlists that ``signoff``
   writes for the schematic, found node 1 at 0.49 V, node 2 at 0.17 V and
   the outputs at 8 mV at slow_hot (ss, 1.08 V, 85 C, wcs), with a DC gain
   of -11.3 dB. Its operating point collapses the same way at fast_low and
   fs_hot at code 63, and at slow_hot, fast_low and sf_hot at code 56. From
   the supply ramp with the code held at 63 and the replica in reset, the
   startup bench without a pull-up ends with node 2 at 0.166 V and the
   outputs at 8 mV at slow_hot, and at 0.188 V and 27 mV at fast_low. At
   code 0 and typical its node 2 is still at 0.216 V at the earliest reset
   release.

   cm_pullup now lifts every filter node side from vdd. One copy of the
   bias_gen unit on vbp feeds two stacked NMOS diodes, and the stack never
   refers to vcm, which is not valid until the bias has started. The upper
   diode is a copy of the clamps. The lower one, 0.5u/8u, sets its source x
   near a threshold, 0.29 to 0.42 V over the process and passive corners at
   1.08 and 1.32 V, 0 to 85 C. Each node side has an 8u/0.5u clamp from
   vdd with its gate on the top of the stack, so a clamp carries the unit
   current with its node at x, 11 to 47 uA with its node at 0.2 V at the 85 C corners, and a
   decade less for each 60 to 75 mV above x. The devices are listed below.

   ========  =========  ===========================================
   device    W/L        role
   ========  =========  ===========================================
   xmu       1u/10u     bias_gen unit copy, 0.19 to 0.38 uA
   xd1       8u/0.5u    copy of one clamp
   xd2       0.5u/8u    sets x near a threshold
   xc1p..    8u/0.5u    one clamp a node side, six in all
   ========  =========  ===========================================

   A wide lower diode, as first planned, put x at 0.22 V at slow_hot, and
   the clamps then held the nodes near 0.2 V against the code 63 sinks. To
   test the escape, the held circuit was started from the collapsed levels
   by .ic with the pull-up's gate held off, and the pull-up was enabled
   3 us later. At code 63 the filter left the collapsed state at slow_hot,
   fast_low and fs_hot with x at 0.33 V or more (slow_hot), and stayed there
   with x at 0.30 V. The wider clamp keeps the subthreshold tail of a
   narrower one but gives more current near 0.2 V, which lowered that
   threshold (4u/1u clamps stayed collapsed at x = 0.33 V). The chosen x of
   0.38 V at slow_hot leaves about 50 mV above it. A DC sweep of one clamp
   beside bias_gen gives at most 8 nA at vcm - 100 mV (ss, bcs passives,
   1.08 V, 85 C) and at most 2.6 nA at slow_hot. The held .ac deck with the
   pull-up now finds node 2 at 0.55 V and a DC gain of -2.0 dB at slow_hot,
   and no collapsed point at fast_low or fs_hot.

   The startup bench now runs the whole analog part from the 1 us supply
   ramp with the code held, the half-LSB source on and the replica as
   cal_sar holds it in reset. It prints the largest common-mode move of the
   four loops between the earliest reset release and the end at 20 us
   (cm_settle_mv), the largest error against each loop's reference at the
   end (cm_error_mv) and the pull-up's current at the end (pullup_na). The
   table gives them from ``signoff sim`` of the startup bench on the
   schematic, on the working tree of commit f322f5d with this change and
   with the replica CMFB change of 2.24. The loop that sets cm_settle_mv is
   given in parentheses. fast_low, sf_hot and fs_hot come from a
   configuration with the corners of signoff/crossings.toml, and slow_hot is
   the slow corner at 85 C.

   ========  ===============  ==========  ========  ===============  ==========  ========
   corner    settle, code 63  error (mV)  pull-up   settle, code 0   error (mV)  pull-up
             (mV)                         (nA)      (mV)                         (nA)
   ========  ===============  ==========  ========  ===============  ==========  ========
   typical   7.6 (replica)    22.1        0.011     442 (replica)    14.0        0.004
   slow      16.0 (replica)   11.2        0.058     249 (replica)    26.1        0.018
   fast      2.3 (replica)    50.3        0.021     434 (replica)    12.3        0.005
   slow_hot  11.1 (node 2)    334         7744      58.2 (replica)   9.5         0.54
   fast_low  48.9 (node 1)    213         64.6      48.1 (replica)   10.5        0.25
   sf_hot    10.9 (node 2)    75.5        3.6       279 (replica)    8.8         0.36
   fs_hot    28.7 (node 3)    82.1        1.3       158 (replica)    9.0         0.12
   ========  ===============  ==========  ========  ===============  ==========  ========

   The bias reference 2 us after the ramp reads 4.53, 3.31 and 6.72 uA at
   typical, slow and fast, and on the extracted core the planted start-up
   fault still takes it to 0.0002, 0.00003 and 0.97 uA. On the extracted
   core at code 63 and typical the bench gives 15.9 mV (replica), 2.9 mV and
   0.005 nA. At code 0, as ``make startup-code0`` runs it, the extracted core
   gives 267, 68 and 355 mV (replica), 38.2, 86.4 and 11.4 mV and at most
   0.003 nA at typical, slow and fast. At slow the filter nodes settle 75 to
   86 mV above vcm there, against 26 mV on the schematic, and a 60 us run
   shows the same levels.

   Several findings remain open. At code 63 and 1.08 V, 85 C (slow_hot and
   fast_low) the filter's normal operating point is itself unstable. At
   slow_hot the held circuit at that point rings at about 220 kHz without
   decaying after a 2.5 mV kick, and from the ramp the common mode runs a
   relaxation cycle at both corners in which the pull-up catches each fall
   near 0.3 V. At those corners and
   at sf_hot and fs_hot the CMFB has too little gain left at the code 63
   current, and the nodes rest 70 to 130 mV below vcm in the held operating
   point. At code 0 the replica's own common mode is still 48 to 442 mV
   below mid at the release, because the replica has no pull-up, and the
   12 pF of node 2 overshoots and is still 27 to 53 mV from its final level
   at the release at typical, slow, slow_hot, sf_hot and fs_hot. At slow and
   code 63 the replica's slow path moves 16 mV after the release.

2.24 Replica CMFB awake from an arbitrary state
   While the replica was disabled, vbn_rep and vcmfb_rep were pulled to 0 V
   and the amplifier's tail was off, but Mfy kept its gate on the undriven
   integrator node y. It sourced 1.1 to 1.9 uA into the pull-down of
   vcmfb_rep, and each wake started from wherever y had drifted. A cold
   start began at y = 0 V, where the full current of Mfy held the replica's
   common mode near 0 V for about 4.5 us at typical, and at the first window
   the common mode was still 15 to 27 mV below mid over the corners.

   Cy is now split into a part from yt to vdd (38 %) and a part from y to
   vss (62 %). While the replica is disabled, yt is held at vdd, which turns
   Mfy off, and y at vss. Enabling joins the two, so the slow path always
   wakes at 0.38 vdd, and a cold start, with both parts discharged, wakes at
   the same point. y settles at 0.34 to 0.52 of vdd over the corners (vdd
   less 0.62 to 0.72 V), at the low end where the slow path is slowest
   (about 4 us per e-fold at slow) and at the high end where it is fastest.
   A preset to a single node was tried on the schematic and did not serve.
   From vss the slow path has to climb through the collapse above, from vdd
   it read 47 mV above mid at the first window at typical, and from mid it
   read 21 mV above at slow. The NMOS mirror of the slow path is now 16 um
   long instead of 4 um. Its output sits at y, up to 0.45 V above its input,
   and its drain conductance had left the settled common mode 12.4 mV below
   mid at fast and code 32, against 5.7 mV now.

   The table below gives the replica's common mode against mid. Its figures
   come from a wake-up transient of the analog blocks at code 32, run with
   ``signoff sim`` on the schematic outside the project's benches, on commit
   f322f5d (before) and on its working tree with this change (after). The
   cold start is read at the first window, 6.2 us after the 1 us supply ramp
   reaches 1.08 V. The second wake follows 20 us disabled and is read 6.2 us
   after rep_en rises. The disabled current is the mean drawn from vdd by the
   slow path over the last 10 us disabled. The mixed corners have typical
   passives.

   ================  ===========  ==========  ===========  ==========  ========  ========
   corner            cold start   cold start  second wake  settled     disabled  disabled
                     before (mV)  after (mV)  after (mV)   after (mV)  before    after
   ================  ===========  ==========  ===========  ==========  ========  ========
   tt, 1.20 V, 27 C  -24.1        +1.9        -3.7         -2.0        1.49 uA   0.15 nA
   ss, 1.08 V, 0 C   -15.4        +14.3       +3.6         +0.0        1.25 uA   0.01 nA
   ff, 1.32 V, 85 C  -25.9        -6.1        -9.7         -5.7        1.88 uA   5.3 nA
   ss, 1.08 V, 85 C  -27.3        +12.1       +2.1         -0.4        1.13 uA   0.31 nA
   ff, 1.32 V, 0 C   -18.7        -3.2        -5.9         -3.6        1.85 uA   0.30 nA
   fs, 1.32 V, 0 C   -24.5        -0.7        -5.5         -2.9        1.63 uA   0.10 nA
   sf, 1.32 V, 0 C   -21.5        -2.0        -5.7         -2.7        1.80 uA   0.09 nA
   fs, 1.08 V, 85 C  -25.4        +6.1        -2.2         -2.5        1.19 uA   2.4 nA
   sf, 1.08 V, 85 C  -22.8        +3.6        -2.8         -1.3        1.29 uA   0.67 nA
   ================  ===========  ==========  ===========  ==========  ========  ========

   The cold start still misses 10 mV at ss, 1.08 V. Until the bias starts,
   Mfy and the share sinks are on while the replica cells have no tail
   current, so the replica's common mode collapses, and the slow path
   integrates y up by about 90 mV before the common mode recovers 2.9 us
   into the run at 0 C. A replica pull-up, as the architecture's section
   10.2 allows on the cell side, would remove that collapse.

   The cmfb bench found no operating point for its code-0 replica loop at
   slow on the schematic (``signoff sim`` of commit f322f5d), and its Newton
   start from node sets depended on the solver's path. Every operating point
   of the bench is now a transient from rest with the supplies on, 60 us
   long for the code-0 replica loop, and a loop whose node rests more than
   80 mV from its reference leaves out its record, so the bench fails.
   Subcircuit cmfb brings out da and db, and replica_int_cmfb uses it
   (kpc = 2, wnd = 2.85 um) in place of its copy. With the new start, the
   change to cmfb alone left every figure of the bench the same at the
   three corners, except the replica loop's margin at slow and fast, which
   moved by 0.001 degrees because cmfb gives its output mirror 0.68 um more
   drain perimeter than the copy had. The 1770 operating-point voltages at
   typical agree within 1 nV. The table gives pm_deg, the least of the six
   loops, and the replica's common-mode error at the itune for 1.00 MHz,
   from ``signoff sim`` of the cmfb bench.

   ========  =========  ==========  ==========  ==========  ==================
   corner    view       f322f5d,    f322f5d,    with this   replica common
                        old start   new start   change      mode, before/after
   ========  =========  ==========  ==========  ==========  ==================
   typical   schematic  62.93 deg   62.93 deg   63.82 deg   -8.0 / -3.1 mV
   slow      schematic  no value    64.56 deg   65.09 deg   -0.3 / +0.6 mV
   fast      schematic  61.17 deg   61.17 deg   62.11 deg   -16.3 / -10.1 mV
   typical   extracted                          59.72 deg   -1.9 mV after
   slow      extracted                          60.65 deg   +3.2 mV after
   fast      extracted                          58.62 deg   -9.1 mV after
   ========  =========  ==========  ==========  ==========  ==================

   The static error grows at low codes, and at fast the replica still rests
   9 to 10 mV below mid at the code of the calibrated filter. At ss, 1.08 V,
   85 C on the extracted core the filter nodes settle collapsed from rest
   (node 2 about 450 mV below vcm), since the pull-up of entry 2.23 is
   outside the core, and the bench gives no value there. The former start
   gave none either, its node-2 loop showing no negative feedback. The
   extracted bench takes about 230 s a corner, against about 120 s with the
   former start.

   The core gains the three switches, the longer mirror and a second plate
   capacitor whose bottom plate is a Metal5 island tied to vdd. ``signoff
   run`` of signoff/cirf_core.toml on the same working tree passes: kit DRC
   clean, LVS with 402 devices and 30 ports matched, the layout fault
   caught, and an integrator phase of -91.15, -89.85 and -91.92 degrees at
   typical, slow and fast (extracted). The core measures 764.7 x 336.7 um
   (257,500 um^2) with 7.43 pF of wiring.

3. Bias, DAC, replica control and comparator
--------------------------------------------

3.1 Slow start-up with the DAC attached
   I_ref reached only 67 % of its final value 2 us after the ramp at slow,
   because the DAC hangs about 15 pF of gates on vbp and the start-up kick
   stopped too early. The device that ends the kick was weakened to
   0.3u/2u and the kick device enlarged to 2u/0.5u, which gives 94 %.

3.2 Comparator decided the wrong way for small inputs
   With 4 um input devices the channel charge pumped the integration nodes to
   2.16 V at the strobe edge, and the result inverted below 9 mV. The inputs
   were shortened and 150 fF integration capacitors added.

3.3 Comparator hysteresis
   The NAND latch loaded the regeneration nodes directly, so the load
   depended on the held result. An inverter pair on each node removed it.

3.4 Kickback through the resistive reference
   refp dipped 0.34 V through the bench's 1 kohm at the strobe edge. 5 pF on
   the reference inputs matches Crep on the replica inputs, so the kickback of
   the two pairs cancels.

3.5 Comparator offset of 4.3 mV
   The latch NMOS threshold reached the input almost undivided, because pair 1
   ran in strong inversion and left a gain of about 1 ahead of the latch. The
   kit's fixed length and width mismatch also adds terms that area does not
   reduce. Pair 1's tail is now copied from the pair 2 gates, the four input
   devices are equal and long, and the latch and precharge devices are longer,
   which gives 1.97 mV sigma at typical.

3.6 Comparator trip shift with common mode
   A copied tail with its switch at the bottom started pair 1 late and moved
   the trip by 3 to 5 mV for 10 mV of common mode. A series switch with 96 fF on
   the tail node and a 1 um long tail copy bring it under 0.5 mV.

3.7 Slow comparator bench
   The input ramp took 2.7 minutes a sample, four CPU-hours for the row. The
   trip point is now found by a 13-step bisection from a defined latch state,
   about 9 s a sample.

4. Drawn core
-------------

4.1 Net names inside the replica logic
   One NOR input of the replica's control logic was drawn on the
   subcircuit's own port name instead of the core's net, which left an
   inverter input floating. LVS found it, and the script now uses the core's
   net names throughout.

4.2 Shunt capacitor shorted to the array plane
   The first CMFB shunt capacitor's Metal5 island touched the vss plane of
   the MIM array, which shorted that CMFB's sense midpoint to vss. LVS found
   it, and the islands now keep 8 um from the plane.

4.3 First kit DRC pass
   pSD spacing between PMOS PCells 0.6 um apart, minimum Metal2 area at gate
   via stacks, minimum Metal1 area on 0.3 um fingers, a Metal1 notch between
   a tie strap and the tap strip, and a Metal3 track too short where a
   vertical landed on its only pin. One pSD now covers the PMOS row, the
   pads and via patches are larger, the taps start 0.5 um outside the row,
   and every track has a minimum length.

4.4 Gate contacts of short devices
   The kit's MOS PCells draw no gate contact, and for L under 0.45 um a via
   stack on the gate sits within 0.21 um of the drain and source stubs. Such
   gates are jogged in poly to a pad beyond the right strip.

4.5 Wiring on the source and integrating nodes
   Degeneration resistors packed at one end put 150 to 170 fF on the cells'
   source nodes, so each now sits under its own cell. Long neighbouring
   tracks at a 0.5 um pitch gave 540 fF on n2p, 178 fF of it to n2n. The
   pitch is now 0.8 um and the CMFB sit beside their cells.

4.6 Wide-metal check blind to two wide lines
   KLayout's shielded separation check hid a wide line facing another wide
   line, because the wide line's own edge shields it. The script runs the
   check unshielded, and a known-answer test holds two 0.5 um Metal2 lines
   0.2 um apart.

4.7 Codes moved by the extracted wiring
   The extracted core carries 0.3 to 0.45 pF of wiring on each integrating
   node. Gm follows the tail current only to the power 0.33, so those few
   percent of capacitance cost about 17 % of current. With the DAC of the
   schematic the typical code rose from 19 to 24, and slow pinned at 63 (fc
   0.981 MHz, in the ``signoff run`` of commit 963fb4b on the extracted
   core). The DAC unit is now 1.35 bias_gen units and its base 8 units,
   which puts the extracted core's fast corner near code 6 and its slow
   corner near code 57.

4.8 Extracted runs too slow for CI
   With ngspice's default sparse solver the extracted core's calibrated run
   took over 20 minutes and the cmfb bench over 25. Every transient and
   loop bench now runs with KLU, which gave the same code, cutoff, HD3 and
   noise at typical on the schematic and the same six margins on the cmfb
   bench, and runs the extracted core about five times faster. The .noise
   run stays on the default solver, because KLU breaks it.

5. Model
--------

5.1 Node capacitance that moved with current
   The first fit of the node equations over 20 kHz to 50 MHz gave C1 of
   3.5 pF at the lowest current and 5.9 pF at the highest, and a node-2
   conductance of 16 uS, with errors of 90 % at 50 MHz (model bench,
   typical, extracted core). Above about 10 MHz the cells' second poles
   show, which the one-pole cell of the model does not describe. The fit now
   uses 50 kHz to 5 MHz, which gives C1 of 6.42 to 6.45 pF and C2 of 12.4 pF
   at every current, and the model's cutoff at code 19 came within 0.13 %
   of the transistors' .ac.

5.2 No operating point with the replica on
   In two of four mismatch samples at slow, 1.08 V, 85 C the block bench
   found no operating point with the replica on at 2.6 uA, with KLU and
   with the default solver alike, and on the core with the replica
   capacitor slip it failed at typical at the lowest and highest currents
   (fault run of the CI run of commit 6024713). Whether a start for the
   replica's cell side helps depends on the case: it mended the first and
   caused the second. Every node now has a 1 Tohm shunt, and a point that
   fails is run again without the start, then with the default solver,
   then at a current 4 % above or below.
