Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. The table keeps each finding with its failing case, severity, the
fix that the design carries, and the test or run that covers it now. A second review of the plan
added R10 and R11. Figures name the run that made them; every figure here comes from a schematic
simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 18 7 22 22 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
REVIEW_ROWS
