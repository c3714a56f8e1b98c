Design review
=============

The plan of the channel was reviewed before any device was drawn, and each fault found is kept below with the failing case, its severity, the fix and the run that covers it. Status says what the first cut shows. Figures marked "sign-off run" come from ``signoff run signoff/fusrec.toml``, and figures marked "review run" from ``make review`` (the configuration in benches/review, outside CI). All figures are from the schematic netlists.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 24 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Status
R_ROWS

Second review of the plan
-------------------------

CASE_ROWS
