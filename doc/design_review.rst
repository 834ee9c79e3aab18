.. ============================================================================
.. design_review.rst  Review findings of the CIRF plan and their tests
.. ============================================================================

CIRF design review
==================

1. Method
---------

The plan was read against the specification by reviewers who had no part in
it and who were given only the requirements and the plan. Each finding below
was worked through as a concrete case at the worst corner, with real loads,
and recomputed by hand. No finding was simulated at review time. Findings are
kept here with the fix taken and the test or run that covers them, and a
finding whose test fails stays in the table with its result.

2. Findings of the first review
-------------------------------

The table below lists every finding of the first review of the plan.

@FIRST@

3. Findings of the second review
--------------------------------

A second reading of the plan and the specification gave the cases below,
each checked here by the shortest simulation that shows it.

@SECOND@
