=========================================
cuyladder-lna design review of the plan
=========================================

1 Scope
=======

The plan was reviewed against the specification before any circuit was drawn,
by working concrete cases through it at the worst corner with real loads and
parasitics. Ten faults were found and fixed in the plan (DR1 to DR10). A second
reading of the plan raised two more cases (R1 and R2). Later architecture
changes are listed in section 3 with the same treatment.

2 Findings
==========

The table below gives each failing case, its severity, the fix, and the test or
run that covers it. Results name the run that produced them and whether they
come from the schematic, the model or an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
