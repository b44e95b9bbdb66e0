..
   ----------------------------------------------------------------------
   cpu_time.rst  CPU time of CI and of the whole-column runs
   ----------------------------------------------------------------------

==========================
biolinlog CPU time record
==========================

1. Budgets
==========

The 10 MHz clock of the sequencer stays in the event domain, and only the
phase lines reach analog nodes, so a whole-column run costs 1 to 2 CPU-min
for 54 us of simulated time. Machines differ about twice over in speed, so
the whole-column work of CI is budgeted by its count of runs and its
simulated time, and every CPU figure below names the machine it came from.
The whole of CI must stay within 30 minutes on 8 cores of the slower
machine class, and so within the 120 minutes that a 2-core machine has.

The following table gives the budget of each whole-column run.

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
   * - column_flag (a test frame at 10 uA, then the judged pixel frame)
     - 4 CPU-min
   * - column_test (a memory-S check frame at 10 uA, then the judged test frame)
     - 2.5 CPU-min
   * - column_switch (a pixel frame, then a test frame, both judged)
     - 2.5 CPU-min

CI runs 57 whole-column runs, 18 of column_flag, 36 of column_test (the 30
offset samples among them) and 3 of column_switch, each 54.0 us long, so
3078 us of whole-column simulated time in all. model_check adds two
column_flag runs of its own.

2. Before and after, on one machine
===================================

2.1 Runs of this column on one machine
--------------------------------------

The following table gives three runs of .ci/run in clean clones, with
shared/ beside them and CI=true, on one 8-core AMD EPYC machine with
nothing else running, except the short test and build work named below.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
     - Wall
     - Whole-column runs
     - Memory pair's own sign-off
   * - Commit f9a40b9, before the work of design notes 6.4, 8.7 and 9
     - 154.2 CPU-min
     - 24.4 min
     - 57 runs, 104.3 CPU-min
     - 104 CPU-s
   * - Commit 48655e1, with 1 pF on VY (later withdrawn)
     - 133.6 CPU-min
     - 24.2 min
     - 57 runs, 81.1 CPU-min
     - see text
   * - Commit 99be431, the recorded run
     - 128.9 CPU-min
     - 22.9 min
     - 57 runs, 78.7 CPU-min
     - 237 CPU-s

The run on f9a40b9 shared its first minutes with the build of three
further copies of the tree and one pytest run of the sequencer bench. The
memory pair's own sign-off grew because srmem_error and srmem_pattern now
drive their phases through the column's level shifters (design notes 9.4). The whole-column runs
of 48655e1 took 2 % more iterations than those of f9a40b9 (section 3) and
22 % less CPU, so the difference in CPU time between these runs is the
machine's, not the column's. The cut of CI's CPU time by a third is not
met (signoff/pending, ci_cpu_third).

2.2 Earlier runs
----------------

Both runs are of .ci/run in a clean clone with shared/ beside it, CI=true,
on the same 8-core AMD EPYC machine with signoff running eight simulations
at a time. The CPU figure is the user and system time that /usr/bin/time
printed for .ci/run.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
     - Wall
     - Whole-column runs
   * - Commit c185726, the column as signed off
     - 114.0 CPU-min
     - 17.4 min
     - 57 runs, 81.5 CPU-min
   * - Commit 4694fb4, with vrstref, the sleeping integrator and the new model
     - 119.7 CPU-min
     - 19.1 min
     - 57 runs, 77.8 CPU-min

The aim of cutting CI's CPU time by a third is not met: CI takes 5 % more
than before. The simulator settings of the whole-column runs (KLU, a
truncation tolerance of 2 in place of the 1 that ngspice forces with
XSPICE devices, only the measured nodes saved; design notes 1.11) cut a
column_test run of the former column at tt from 76 to 52 CPU-s at a
truncation tolerance of 3 (single runs outside CI), and
the comparator offset and memory pattern benches lost 30 and 47 % with
longer steps between their edges. The new circuits took that back. vrstref
and the reset-release cell add devices and edges to every whole-column run,
the sleeping integrator adds two wake edges a frame, and the truncation
tolerance had to come down from 3 to 2 after a crossing run stopped at 3.
The model bench, which now steps the memories through seven currents,
costs 288 CPU-s over its three corners and the same again in the planted
fault that reruns it, and model_check 289 CPU-s. The 30 offset samples of
column_test, 43 CPU-min, remain the largest item. The short deck of the
plan, one frame from sample 2 to Output, would lose the full-scale frame
before the judged one, and compressing the idle stretches and sample 1 of
the test frames cut the time points by a quarter but not the CPU time
(design notes 1.11), so it was not built. On the slower machine class,
about twice as slow, this CI would take about 38 minutes on 8 cores, past
its 30, and close to the 120 minutes of a 2-core machine. The miss is on
signoff/pending.

A later run of .ci/run on commit c93d6ba, which changes only the
vrstref_settle bench's as_printed, documents and signoff/pending against
4694fb4, ended with the same verdicts and took 161.5 CPU-min and 26.7 min
of wall time on the same machine. The memory pair's own sign-off, which is
the same work in both runs, took 144 CPU-s there against 94 CPU-s, so the
machine itself ran about half as slow again during that run (its first
minutes also shared the machine with four single ngspice runs). CPU
figures of one machine at different times can differ this much, which is
why the comparison above uses two runs, each made on an otherwise
idle machine.

3. Solver counts
================

The counts come from the rig's ``.options acct``. The runs before are
single ``signoff sim`` runs on commit 7d27f3a (f9a40b9 with the counts
printed), and the runs after are those of the recorded CI run on
99be431. The table was generated by ``python3 scripts/cpu_time.py
build/signoff/biolinlog/spec --before BEFORE`` and is not edited by hand.
Iterations a time point divide by accepted and rejected points alike. The
split decision edges (design notes 6.4) add about 2 % of the iterations,
and no change to the phase drivers cut them (design notes 9.2), so the aim
of half the iterations is not met (signoff/pending, iterations_half).

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Accepted before
     - Accepted after
     - Iterations before
     - Iterations after
     - After / before
   * - column_flag
     - ff_hot_iph_5n
     - 9820
     - 10028
     - 41698
     - 42727
     - 1.02
   * - column_flag
     - ss_cold_iph_5n
     - 9800
     - 9981
     - 41815
     - 42537
     - 1.02
   * - column_flag
     - tt_iph_5n
     - 9811
     - 10002
     - 41234
     - 42207
     - 1.02
   * - column_test
     - ff_hot_itest_1u
     - 9631
     - 9839
     - 41062
     - 42108
     - 1.03
   * - column_test
     - ss_cold_itest_1u
     - 9594
     - 9751
     - 40998
     - 41805
     - 1.02
   * - column_test
     - tt_itest_1u
     - 9596
     - 9787
     - 40751
     - 41818
     - 1.03

Runs in both: 6, iterations 247558 before and 253202 after, 1.02 of before.

The same script with --counts gives, over all the recorded run's
whole-column runs: Whole-column runs: 57, 2402275 transient iterations in all.
A pixel frame holds 44 switching instants of its phase lines, as do a
memory-S check frame and a test frame (sequencer bench, seq_instants).

4. Whole-column runs of the recorded run
========================================

The table below was generated by ``python3 scripts/cpu_time.py
build/signoff/biolinlog/spec --corner tt`` from the run on 99be431
and is not edited by hand. It lists every whole-column run at tt. Over all
three corners the same script gives: Whole-column runs: 57, 3078 us simulated, 78.7 CPU-min in all. Nearest to its budget: column_test tt_itest_0_sample_25 at 91.6 s of 150 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Simulated us
     - CPU s
     - Budget s
     - Within
   * - column_flag
     - tt_iph_100p
     - 54.0
     - 82.5
     - 240
     - yes
   * - column_flag
     - tt_iph_10p
     - 54.0
     - 82.9
     - 240
     - yes
   * - column_flag
     - tt_iph_400p
     - 54.0
     - 86.9
     - 240
     - yes
   * - column_flag
     - tt_iph_490p
     - 54.0
     - 84.1
     - 240
     - yes
   * - column_flag
     - tt_iph_500n
     - 54.0
     - 78.6
     - 240
     - yes
   * - column_flag
     - tt_iph_5n
     - 54.0
     - 77.8
     - 240
     - yes
   * - column_switch
     - tt
     - 54.0
     - 84.7
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_1
     - 54.0
     - 87.0
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_10
     - 54.0
     - 81.8
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_11
     - 54.0
     - 79.4
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_12
     - 54.0
     - 77.6
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_13
     - 54.0
     - 76.5
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_14
     - 54.0
     - 77.1
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_15
     - 54.0
     - 81.5
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_16
     - 54.0
     - 79.7
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_17
     - 54.0
     - 78.8
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_18
     - 54.0
     - 82.9
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_19
     - 54.0
     - 84.5
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_2
     - 54.0
     - 82.9
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_20
     - 54.0
     - 81.6
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_21
     - 54.0
     - 80.6
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_22
     - 54.0
     - 84.9
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_23
     - 54.0
     - 85.3
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_24
     - 54.0
     - 82.3
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_25
     - 54.0
     - 91.6
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_26
     - 54.0
     - 83.3
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_27
     - 54.0
     - 80.1
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_28
     - 54.0
     - 86.5
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_29
     - 54.0
     - 89.6
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_3
     - 54.0
     - 83.8
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_30
     - 54.0
     - 90.0
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_4
     - 54.0
     - 83.9
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_5
     - 54.0
     - 84.9
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_6
     - 54.0
     - 82.3
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_7
     - 54.0
     - 78.5
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_8
     - 54.0
     - 77.0
     - 150
     - yes
   * - column_test
     - tt_itest_0_sample_9
     - 54.0
     - 82.2
     - 150
     - yes
   * - column_test
     - tt_itest_1u
     - 54.0
     - 85.0
     - 150
     - yes
   * - column_test
     - tt_itest_9u
     - 54.0
     - 82.0
     - 150
     - yes

Whole-column runs: 39, 2106 us simulated, 53.7 CPU-min in all.
Nearest to its budget: column_test tt_itest_0_sample_25 at 91.6 s of 150 s.
