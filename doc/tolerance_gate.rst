..
   ----------------------------------------------------------------------
   tolerance_gate.rst  Whole-column runs at a raised truncation tolerance
   ----------------------------------------------------------------------

Truncation tolerance gate
=========================

This file is written by ``make tolerance-gate`` (scripts/tolerance_gate.py) and
is not edited by hand. It was made at commit 5237f28 on 2026-12-23, with
every whole-column run at xtrtol 3, one step above the 2 that the
rig sets. Schematic, memory pair extracted, as in the sign-off.

The following table counts the runs of each group that completed.

.. list-table::
   :header-rows: 1

   * - Group
     - Runs
     - Completed
   * - sign-off
     - 57
     - 57
   * - model_check
     - 2
     - 2
   * - crossings
     - 30
     - 30

Every run completed.
