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
