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
column of sections 1 to 3 are from the run of .ci/run on commit 099197c,
and those of section 4 from the run on commit 4694fb4, with the memory
pair extracted from its layout in every bench that holds it and every
other block from its schematic. The tests of sections 1 to 3 still run in
CI, and their present figures are in the README and the datasheet.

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
     - column_flag and column_test judge a frame that follows a test frame
       at 10 uA. Both exist, and every flag and test readout is right at
       every corner in the recorded CI run. Until this run frame 1 read the
       judged ITEST in place of 10 uA (design notes, 1.7).
   * - R2
     - high
     - The held input sank the whole window current through a replica
       diode, which rose 0.21 V and cost 100 nA of memory error. With both
       inputs driven in Level the input common mode ramped.
     - VCMI is buffered by a flipped-voltage follower, and Level integrates
       D and IBTL in two single-sided windows.
     - srmem_error with the integrator as load (met, 25.7 nA worst on the
       extracted pair), and the project row input_excursion on column_flag
       (largest distance of INA or INB from VCMI inside the windows, at most
       20 mV). The row is missed at 31 to 44 mV and, after three recorded
       attempts, listed in signoff/pending as out of reach.
   * - R3
     - high
     - A 60 uA folded cascode could not deliver the 15 uA of a Slope window
       that still carried the CCI bias.
     - The CCI removes its bias at Z. The OTA delivers at least 13 uA per
       side. Power was recounted.
     - power row at tt (met, 0.608 mW) and column_flag at 500 nA (dro_ua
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
       6.3 mV at ss_cold and 500 nA, and at most 7.1 mV at the crossings.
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
     - column_test error_pct_fs at every corner. It exists and is met. The
       test mirror's gain error is at most 0.006 % at every crossing.
   * - R8
     - medium
     - A fine storage gate small enough to settle in 10 ns injects about
       400 nA.
     - Fine settling is budgeted at 200 ns, the fine storage gate is at
       least 0.4 pF, and the fine switch has a half-size dummy.
     - srmem_error and srmem_pattern at every corner, on the extracted
       pair, and srmem_error in the pair's own configuration with sf and fs.
       All exist and are met (25.7 nA at worst).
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
       time of the whole CI run (120.9 CPU-min, 18.5 min on 8 cores).
       Every whole-column run is within its budget, the nearest at 148.3 s
       of 150 s.
   * - R11
     - low
     - Pixel kTC and memory sampling noise add to about 12.5 nA, above a
       10 nA budget.
     - Column noise budget of 15 nA rms.
     - Model bench, stretch row dynamic_range (dr_db), with the noise
       estimated from .noise. It exists and is met, 104.1 dB at worst
       (ff_hot). The column noise estimate is 15.2 to 16.5 nA rms, above
       the 15 nA budget at tt and ff_hot (design notes, 7.7).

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
     - The calibration (model/calibrate.py) reads ITEST of 0 first and
       subtracts it before the fit, and the model's linearity row adds the
       3-sigma column offset of each sign before calibrating. The row is
       met, 0.017 % FS at worst (ff_hot). The model's own 3-sigma offset is
       2.8 to 3.7 nA, below the 29.2 nA of the transistor runs (design notes,
       7.9), and the zero reading removes either exactly.
   * - S3
     - high
     - With VLOG tuned at tt and following only VDD, the log range
       collapses at ss and -20 C, where 50 nA and 500 nA give nearly the
       same I_DR while every row passes.
     - VLOG comes from the replica cell vlogref (C1).
     - Project row log_step on pixel_log (smaller of the two decade steps
       of I_DR from 5 to 500 nA) at every corner. It exists and is met,
       0.98 uA at worst.
   * - S4
     - medium
     - No run needs the SLOPE decision to report a linear pixel, so a
       stuck SLOPE passes every row while pixels from 180 pA to the knee
       are flagged log.
     - Project row mode_flag_400p (column_flag at 400 pA must be linear)
       at every corner.
     - The row exists and is met at every corner. Since the pixel change of
       C1 a 400 pA pixel lies below IBTL, so the slope decision is now
       exercised by the crossing rows of C6. The planted logic fault
       sequencer_slope_stuck (the slope decision read as small) fails the
       sequencer_bench row, whose reference model checks the mode rule
       against both decisions.

3. Cases of the review of the first cut
=======================================

The cases below came from a review of the first cut, with its simulated
figures. The figures in the last column are from the recorded CI run named
at the top of this file, schematic unless the column says extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run, and its state
   * - C1
     - high
     - At ss, 3.0 V and -20 C the log range collapsed, with I_DR from 9.71
       to 10.02 uA between 2 and 500 nA, because the photodiode stack left
       the readout transistor below its threshold.
     - The reset transistor sits in its own well tied to PD, so it is free
       of body effect and 1 um wide. PD carries a 10 fF cap_cmim trim (about
       36 fF in all), and VLOG comes from the replica cell vlogref, fed by a
       1 uA bench reference, so that a 500 nA pixel keeps about 1 uA in its
       readout transistor at every corner.
     - Row log_step on pixel_log at every corner. It exists and is met at every corner, 0.98 uA at ss_cold.
   * - C2
     - high
     - The transfer moved with the corner, because VLOG followed only VDD.
       No row judged full scale outside tt.
     - As C1.
     - Project rows knee (pixel_transfer, 0.5 to 2 nA) and
       full_scale_corners (column_flag at 500 nA, 8 to 12 uA) at every
       corner, and vlog_readout and vlog_recovery on the replica's own bench.
       All exist and are met at every corner: knee 0.97 to 1.10 nA, I_DR at 500 nA 9.00 to 9.22 uA. At the crossing ss, 3.0 V, 85 C, I_DR at 500 nA is 6.96 uA, a miss listed in signoff/pending.
   * - C3
     - medium
     - The hard-reset release lifted PD by 106 to 117 mV, a pedestal of 1.1
       to 1.4 uA in every linear I_DR.
     - The 1 um reset transistor of C1 carries a twelfth of the channel
       charge.
     - Project row pedestal (pixel_pedestal, at most 0.5 uA) at every
       corner, and the stretch row pedestal_spread (30 samples at tt). Both exist and are met, 0.12 to 0.31 uA, and 0.21 to 0.25 uA as the 3-sigma band at tt.
   * - C4
     - medium
     - pixel_log, the whole-column rig and the block benches applied
       different VLOG and IBTL.
     - One include, benches/references.spice, sets VRST, VLOG, VY, IBTS and
       IBTL for every bench that uses them.
     - Every bench that needs a reference includes it. Every whole-column, pixel, conveyor, memory, test-mirror and loop bench includes it. integrator_windows sets its own IBTS, which is the stimulus it sweeps, and IBTL, which it does not use.
   * - C5
     - high
     - FLAG swung to VDD into the 1.2 V sequencer, bridged at VDD/2.
     - Down-shifter cell dnshift on VDIG, loaded with the input of a unit
       standard-cell inverter, bridged at VDIG/2.
     - column_flag and column_test at every corner. Both run at every corner with the down-shifter, and every flag row is met.
   * - C6
     - medium
     - The weakest linear pixel, with I_DR at IBTL, had about 20 mV of slope
       margin, about the comparator offset plus the integrator's slope error.
     - IBTL is 3.5 uA, so the pixel at the crossing moves by about 0.65 uA
       more than IBTS between samples. The crossing is 550 pA at tt, 520 pA at
       ss_cold and 600 pA at ff_hot (pixel_transfer).
     - Project rows crossing_flag and crossing_margin at each corner's
       crossing level. The margin row asks for 54 mV of integrator output at
       the slope decision, three times the sum of the 8 mV comparator offset
       and the 10 mV window error. All six rows exist and are met: the pixel is flagged linear, with 76.5 to 78.8 mV at the slope decision.
   * - C7
     - medium
     - No bench showed the conveyor's start-up from its zero-current state,
       and two benches reached their operating point only through the
       transient fallback.
     - Start-up bench from a supply ramp. Both benches start from a true
       operating point.
     - Locked row cci_startup at 0 and 1 uA of bus current at every corner.
       It exists and is met, 4.1 us at worst. Neither bench falls back to a transient operating point.
   * - C8
     - medium
     - The integrator's loops were measured with both inputs free, a state
       it never integrates in.
     - Tian's analysis also with INA held and with INB held, a parked memory
       current on VCMI.
     - integrator_pm and cmfb_pm judge all three states at every corner.
       Both exist and are met: 70.4 deg and 68.4 deg at worst, both in the free state.
   * - C9
     - medium
     - In test frames memory S only stored zero, so a dead S or a stuck
       slope decision passed the production test.
     - Odd test frames check memory S. The mirror also feeds sample 2, so S
       stores ITEST and I_DR is ITEST less the copy in S.
     - Project rows check_flag (the check frame reads linear, at every
       corner) and check_offset (its I_DR at 10 uA under the 30 samples of
       offset_3sigma, within 200 nA). Both exist and are met: the flag is right at every corner, and the offset reads 28.2 nA (mean and 3 sigma) with the extracted pair.
   * - C10
     - medium
     - Power at tt was 0.690 mW of 0.7, with 169 uA in the integrator.
     - The integrator draws 134 uA (68 uA tail, 17 uA tops, halved common-mode sensing, a 6 uA VCMI follower), and the conveyor 11.5 uA.
     - Project row power_margin, at most 0.63 mW at tt at every light
       level. It exists and is met, 0.608 mW at 10 pA. Memory S now holds 10 uA into the judged frame, as after any dark pixel frame, which the first cut's figure did not include.
   * - C11
     - medium
     - The test mirror's own gain spread stays in every calibrated pixel
       reading.
     - The mirror pair is 250/5, 7.8 times its former area.
     - Bench testmirror_gain with row mirror_error at every corner and the
       stretch row mirror_spread (30 samples at tt, within 1 %). Both exist and are met: 0.006 % at worst, and a 3-sigma spread of 0.83 %.
       The datasheet states the pixel-mode accuracy after calibration with
       that spread (section 9).

4. Cases of the review of the signed-off column and of the plan beyond it
=========================================================================

The cases below came from a review of the column as signed off (its
netlists, model, benches and a clean-clone CI run, and runs outside CI at
levels and crossings that CI does not use) and from a review of the plan
beyond the specification. Figures in the last column are from the recorded
CI run on commit 4694fb4 unless the row names another run. D1, D2 and D5
concern the conversion mode, which is not built, so their tests do not
exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run, and its state
   * - E1
     - high
     - On a fresh clone ``make column`` stopped at once, because the drawn
       memory pair that every whole-column run simulates was not built.
     - The column and crossings targets depend on the layout.
     - tests/test_makefile.py checks that ``make -n column`` and ``make -n
       crossings`` in a tree with no build folder draw the pair before the
       runs. It exists and passes. The main job was run from a clean clone
       (closing record of the CI run).
   * - E2
     - high
     - After the 0, 1 and 9 uA calibration the transistors left 0.18 to
       0.28 % FS of error over nine ITEST levels, against a model figure of
       0.005 to 0.017 % FS, because the memory and integrator transfers
       were fitted through three currents.
     - The memory pair and the integrator are characterised through seven
       stored currents with cubic fits, and ``make linearity`` records the
       transistors.
     - doc/linearity.rst (column_test at nine levels, three corners) and the
       model bench's linearity_record_pct and linearity_ratio. The model
       reaches two thirds of the record at tt and ss_cold and misses it at
       ff_hot (datasheet 4.5, signoff/pending).
   * - E3
     - medium
     - column_flag at ff, 3.6 V, -20 C and 200 nA stopped with "timestep too
       small" at the IBTS pin, a high-impedance diode node kicked by the
       threshold steering.
     - A 10 x 10 um cap_cmim from the IBTS diode to VDD inside the
       integrator (design notes 6.3).
     - ``make crossings`` runs column_flag at 30 pA, 300 pA, 2 nA, 50 nA,
       200 nA and 500 nA at every crossing (doc/crossings.rst, run on
       8e3ed8f). 200 nA at ff, 3.6 V, -20 C now completes, with the log
       flag. 28 of the 30 runs complete with the right flag, and 300 pA and
       2 nA at that crossing stop with "timestep too small" (signoff/pending).
   * - E4
     - medium
     - I_DR at 500 nA was 6.96 uA at ss, 3.0 V, 85 C and 11.99 uA at ff,
       3.6 V, -20 C, because the fixed VRST left I_R spanning 8.06 to
       13.0 uA.
     - VRST from the cell vrstref, a ten-fold replica of the readout and a
       select copy at 1 uA, with a slowed reset release (cell rstslew) and a
       2/0.4 um reset transistor (design notes 8).
     - full_scale_corners at every corner in CI (9.31 to 9.54 uA) and at
       every crossing in doc/crossings.rst (9.14 to 9.68 uA). Rows
       vrstref_pm, vrstref_settle and vrstref_startup at every corner, met
       (57.9 deg, 0.013 mV, 0.58 us). vrstref_pm reads 42.0 deg at ff,
       3.6 V, -20 C, a crossing miss on signoff/pending.
   * - E5
     - high
     - CI took 218 CPU-min on the slower machine class (109 to 114 CPU-min
       on the faster one), near the 120 minutes of a 2-core machine before
       any block is drawn.
     - KLU, a truncation tolerance of 3 and only the measured nodes saved in
       the whole-column runs, longer steps between edges in the comparator
       and memory pattern benches, KLU in the multi-pixel benches (design
       notes 1.11). The short offset deck was not built, because the judged
       frame must follow a full-scale frame and its sample 1 and idle
       stretches cost little.
     - doc/cpu_time.rst, with the CPU time before and after on one machine
       and the simulated whole-column time of the run.
   * - E6
     - low
     - The model's offset and pedestal spreads sat below the samples'.
     - The model's and the samples' spreads are stated side by side.
     - Datasheet 4.5. The missing contributors are not in the model yet
       (signoff/pending).
   * - E7
     - low
     - The conveyor's Z copy gives the uncalibrated column a gain spread
       that no document stated.
     - A conveyor gain bench under 30 samples at tt.
     - Stretch row cci_gain_spread on cci_gain, stated in the datasheet as
       the uncalibrated gain spread. It exists and is met: mean and 3 sigma
       -4.10 to +3.35 %, within 5 %.
   * - E8
     - low
     - input_excursion was listed as out of reach without the records of
       its attempts.
     - The row names its three attempts' records (doc/attempts).
     - ``signoff run`` notes the row as unmet and recorded as out of reach.
       ``signoff run --release`` was not run.
   * - D1
     - high
     - A fine phase that only sinks from INA cannot turn the comparator
       from below, so codes read high by up to 14 LSB.
     - Fine phase in both directions with a 6-bit count.
     - Conversion bench at 0.5, 5 and 9.5 uA. Not built.
   * - D2
     - high
     - A steering switch dumping to VDD returns its node charge at each
       turn-on, about 3.7 LSB at 5 uA.
     - Dump node held within 20 mV of INA by a follower.
     - Conversion bench and the model's INL. Not built.
   * - D3
     - high
     - The drawn blocks and the conversion mode add about 40 CPU-min to a
       CI already past 30 minutes on the slower class.
     - As E5, and one extracted column_flag run timed before every
       whole-column run moves to the extracted blocks.
     - doc/cpu_time.rst. The extracted timing run waits for the drawn
       blocks.
   * - D4
     - medium
     - vrstref at 10 uA of replica current and the conversion's DAC and
       latches would take power_margin past 0.63 mW.
     - Replica at 1 uA, the integrator core asleep outside its windows
       (integrator_wake row), ICR only in the coarse phase.
     - power_margin in a pixel frame at tt with vrstref counted whole. The
       conversion frame is not built.
   * - D5
     - medium
     - 2/8 um DAC units give a coarse-to-fine ratio spread of about 1.75 %,
       past the 1.56 % that a DNL of 0.5 LSB allows.
     - Units of at least 60 um2, common-centroid, judged on the drawn DAC.
     - Locked row dac_ratio. Not built.

5. Cases of the review of the mended column and of lighter whole-column runs
=============================================================================

The cases below came from a review of the mended column (a clean-clone CI
run, its netlists, the pending list and runs outside CI) and of the plan
for lighter whole-column runs. Figures in the last column are from the
recorded CI run on commit 48655e1 unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run, and its state
   * - F1
     - high
     - The latch fell and the integrator reset closed on one clock edge,
       and the two runs of make crossings that stopped at ff, 3.6 V, -20 C
       stopped on these edges.
     - The reset closes one period after the latch falls, and the windows
       keep their length and place (design notes 6.4).
     - The sequencer's bench checks the latch against the reset as a guard
       pair, and the planted fault sequencer_decision_edge is caught by
       sequencer_bench. All 30 column_flag runs at the crossings completed
       with the right flag on 8153633 (single runs outside CI) and at
       xtrtol 3 on a3ecd81 (doc/tolerance_gate.rst). In make crossings at
       the rig's xtrtol 2 on 147988e, after the VRST compensation change,
       200 nA at ff, 3.6 V, -20 C stopped at VY (design notes 6.5,
       signoff/pending).
   * - F2
     - high
     - CI took 119.9 CPU-min, 79 of it in 57 whole-column runs, and the
       cut by a third was not reached.
     - Steps per switching instant were to come down with designed phase
       edges and a gated truncation tolerance.
     - doc/cpu_time.rst records the counts of column_test and column_flag
       at three corners before and after. Not met: ideal drivers would
       save 17 % of the iterations and the designed edges none, the
       matched shifter of F4 costs 8 to 9 %, and the truncation tolerance
       cannot rise (F6). signoff/pending rows iterations_half and
       ci_cpu_third.
   * - F3
     - medium
     - A 1 ns edge on every line would remove the slow reset release that
       holds the pedestal.
     - RSTG keeps its release through rstslew. The other lines have 0.5 to
       1.0 ns edges from the level shifter.
     - pedestal, vrstref_settle and vlog_recovery at every corner in CI,
       and at the crossings in doc/crossings.rst.
   * - F4
     - medium
     - The memory, integrator window and comparator benches drove their
       phases from PWL sources with edges that the column never sees.
       Through the column's shifter the slope error read 10.95 mV at
       ss_cold, because a falling line lagged a rising one by up to 0.9 ns
       and complementary phases overlapped.
     - The memory benches take their phases through the shifter (design
       notes 9.4). A shifter whose two edges take the same path met every
       block row but stopped two crossing runs, and was withdrawn (design
       notes 9.3).
     - memory_error and memory_pattern through the shifter in CI; before
       and after in design notes 9.6. integrator_windows and
       comparator_offset keep their own phase sources, and the slope error
       through the shifter (10.95 mV at ss_cold) is on signoff/pending.
   * - F5
     - medium
     - Merging switching instants saves under a tenth and invites dropping
       a guard.
     - No instant was merged. The split decision edge adds two instants a
       frame (44).
     - sequencer_lost_guard is caught by sequencer_bench in CI.
   * - F6
     - medium
     - A raised truncation tolerance stopped runs that clean crossings did
       not predict.
     - ``make tolerance-gate`` runs the sign-off's 57 whole-column runs,
       model_check's two and the 30 of the crossings one step above the
       rig's value.
     - doc/tolerance_gate.rst on a3ecd81: all 89 runs complete at xtrtol 3,
       so the rig's 2 stands. At xtrtol 4 a mismatch sample stopped (design
       notes 9.5), so 3 cannot be chosen.
   * - F7
     - low
     - The first pixel frame after power-up read -0.43 uA at 10 pA at tt.
     - The datasheet states which frames are valid (section 3.4).
     - ``make frames`` (column_frames), recorded in datasheet 3.4.
   * - F8
     - medium
     - The datasheet let V_OD be read past the hold at 27.7 us, gave
       0.1 V/uA at any cap_cmim corner, and named no offset reading.
     - It names each figure's reading and the V_OD instant.
     - No run: documents only.
