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
