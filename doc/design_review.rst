..
   ----------------------------------------------------------------------
   design_review.rst  Review findings of the column plan
   ----------------------------------------------------------------------

=============================
biolinlog design review table
=============================

The plan of the column was reviewed before design work started, by
reviewers who had only the requirements and the plan, and again later from
a reading of the plan alone. Each finding below was shown with a failing
case. The table gives the case, its severity, the fix taken into the
design, and the test or run that covers it. The last column says whether
that test exists in the project now and what it showed. Figures in that
column are from the schematic, in the recorded run of .ci/run on commit
7f43f8a.

1. Findings of the first review
===============================

The following table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run, and its state
   * - R1
     - high
     - Slope had no integrator reset, so after a 500 nA frame the slope
       window started from -0.97 V and a log pixel read linear. Level and
       Output were one period short, and the integrator inputs had no DC
       path at power-up.
     - Every window starts with a one-period reset and a one-period gap,
       and the integrator is held in reset from power-up until its first
       window, all in the sequencer.
     - column_flag and column_test judge a frame that follows a full-scale
       test frame. Both exist, and every flag and test readout is right at
       every corner in the recorded CI run.
   * - R2
     - high
     - The held input sank the whole window current through a replica
       diode, which rose 0.21 V and cost 100 nA of memory error. With both
       inputs driven in Level the input common mode ramped.
     - VCMI is buffered by a flipped-voltage follower, and Level integrates
       D and IBTL in two single-sided windows.
     - srmem_error with the integrator as load (met, 15 nA worst), and
       the project row input_excursion on column_flag (largest distance of
       INA or INB from VCMI inside the windows, at most 20 mV). The row is
       missed at 38 to 46 mV and listed in signoff/pending.
   * - R3
     - high
     - A 60 uA folded cascode could not deliver the 15 uA of a Slope window
       that still carried the CCI bias.
     - The CCI removes its bias at Z. The OTA delivers at least 13 uA per
       side. Power was recounted.
     - power row at tt (met, 0.69 mW) and column_flag at 500 nA (dro_ua
       and the flag) at every corner. Both exist.
   * - R4
     - high
     - At ss, -20 C and 3.0 V the old VRST of 0.9 V was below the reset
       transistor's threshold, so the reset went soft and I_DR fell with
       light while the flags stayed right.
     - VRST is 1.7 V below VDD. The readout transistor is sized for about
       10 uA at that level.
     - Project row reset_error on column_flag.reset_error_mv (at most
       10 mV) at every corner and light level. It exists and is met, with
       9.4 mV at ss_cold and 500 nA. The crossings run is not built yet.
   * - R5
     - high
     - The CCI's translinear loop is positive feedback with a return ratio
       near one, so a phase margin is undefined, and with 2 pF on the bus
       the Z current overshot by 45 %.
     - Compensation on the mirror input node. Stability is shown by the
       overshoot of Z for a 10 % bus step.
     - cci_step at 1 and 10 uA at every corner. It exists and is met
       (10.1 % worst).
   * - R6
     - medium
     - A holding memory's node had no DC path and slewed to a rail, so
       every read dumped about 70 fC.
     - Each memory node is parked on VCMI whenever it neither samples nor
       drives, and a keeper holds it in the one-period gaps.
     - column_test (offset_na and error_pct_fs). It exists.
   * - R7
     - medium
     - At ff and 85 C the test mirror's output saw 0.20 V and its diode
       input 0.72 V, which cost 2 to 3 % of full scale.
     - Wide-swing mirror input held at the output's 0.25 V, overdrive at
       most 0.1 V.
     - column_test error_pct_fs at every corner. It exists. The crossings
       run is not built yet.
   * - R8
     - medium
     - A fine storage gate small enough to settle in 10 ns injects about
       400 nA.
     - Fine settling is budgeted at 200 ns, the fine storage gate is at
       least 0.4 pF, and the fine switch has a half-size dummy.
     - srmem_error and srmem_pattern at every corner. Both exist. The memory
       pair's own configuration with sf and fs waits for its layout.
   * - R9
     - medium
     - With both inputs driven in Level the gain was 0.05 V/uA, so the
       comparator offset was worth 300 nA.
     - Single-sided Level windows, and a comparator offset of at most 8 mV
       (3-sigma).
     - Project row comparator_offset (30 fixed-seed samples at tt, 7.2 mV
       3-sigma) and mode_flag at every corner. Both exist and are met.
   * - R10
     - high
     - A 10 MHz clock with ns edges on analog nodes cost about 34 CPU-min
       for one frame.
     - The clock stays in the event domain, and only phase lines reach
       analog nodes. The comparator is clocked twice a frame.
     - CPU time of each whole-column run, taken from the run logs and
       recorded in the CPU time record of the documentation with the CPU
       time of the whole CI run (101 CPU-min, 13 min on 8 cores).
   * - R11
     - low
     - Pixel kTC and memory sampling noise add to about 12.5 nA, above a
       10 nA budget.
     - Column noise budget of 15 nA rms.
     - model dr_db. Not built yet, listed in signoff/pending.

2. Cases of the second review
=============================

The cases below came from a reading of the plan, without simulation. Each
was run or checked on the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run, and its state
   * - S1
     - high
     - A test frame that followed a pixel frame wrote memory D at its
       shortened sample 1 while D still had to drive the pixel frame's
       Level and Output, so a 500 nA pixel read near zero.
     - A test frame now keeps the pixel frame's timing exactly. Only the
       pixel lines and the test mirror's select differ, so D is free when
       the next frame samples.
     - Bench column_switch (pixel frame at 500 nA, then a test frame at
       1 uA, both judged) with the project rows switch_pixel_flag and
       switch_test_readout. Both are met at every corner.
   * - S2
     - high
     - A two-point calibration of gain and k turns a 100 nA column offset
       into 1.7 % of full-scale linearity error.
     - The calibration must read ITEST = 0 first, store that offset and
       subtract it before fitting gain and k. The model's linearity figure
       must include the 3-sigma offset.
     - Not built yet. The rule stands in the pending rows of the model and
       calibration.
   * - S3
     - high
     - With VLOG tuned at tt and following only VDD, the log range
       collapses at ss and -20 C, where 50 nA and 500 nA give nearly the
       same I_DR while every row passes.
     - Open. VLOG must come from a replica of the reset and readout
       transistors, or be retuned at each corner.
     - Project row log_step on pixel_log (smaller of the two decade steps
       of I_DR from 5 to 500 nA) at every corner. It exists and fails at
       ss_cold, and is listed in signoff/pending.
   * - S4
     - medium
     - No run needs the SLOPE decision to report a linear pixel, so a
       stuck SLOPE passes every row while pixels from 180 pA to the knee
       are flagged log.
     - Project row mode_flag_400p (column_flag at 400 pA must be linear)
       at every corner.
     - The row exists and is met at every corner, after the integrator fix
       of the design notes. The planted stuck-SLOPE logic fault is not built
       yet and is listed in signoff/pending.
