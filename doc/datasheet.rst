..
   ----------------------------------------------------------------------
   datasheet.rst  Datasheet of the biolinlog column readout
   ----------------------------------------------------------------------

==================================
biolinlog column readout datasheet
==================================

1. Description
==============

biolinlog is the current-mode readout of one column of a wide-dynamic-range
linear-logarithmic image sensor on IHP SG13G2. It is built from sg13_hv
devices for a 3.0 to 3.6 V supply (VDD) over -20 to 85 C, with the
sequencer on the 1.2 V digital supply (VDIG). It reads a three-transistor
PMOS pixel whose photocurrent lies between 10 pA and 500 nA, removes the
reset level of every pixel by delta-reset, delivers the delta-reset current
I_DR at a 10 uA full scale, and flags each pixel as linear or logarithmic.
A 1:1 test mirror replaces the pixel in test mode, so every column can be
calibrated with known currents (ITEST).

The signal path has five analog blocks. A first-generation current
conveyor (CCI) holds the column bus at VY and sinks a copy of the bus
current at Z. Two coarse/fine switched-current memories, drawn together as
one matched pair, store the samples. Memory S holds the signal at the end
of integration, and memory D takes the reset current less the output of S,
so it holds I_DR = I_R - I_S and delivers it at DRO. A fully differential
folded-cascode integrator on cap_cmim integrates memory outputs and
threshold currents in single-sided windows, and a dynamic latched
comparator reads it at the slope and level decisions. The SystemVerilog
sequencer makes every phase, level shifters bring the phases to VDD, and a
down-shifter brings the flag back to VDIG.

2. Pins and references
======================

The following table gives the pins of the column top (cells/column.spice).

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V analog supply and ground
   * - VDIG
     - supply
     - 1.08 to 1.32 V supply of the sequencer, the level shifters' input
       side and the down-shifter
   * - VRST
     - reference
     - Reset level of the photodiode, from the vrstref replica of the
       readout transistor fed with IRST (VDD - 1.53 V to VDD - 2.03 V)
   * - VLOG
     - reference
     - Gate level of the reset transistor in integration, from the vlogref
       replica fed with ILOG
   * - VY
     - reference
     - Column-bus level, VDD - 0.25 V. The pin sources the bus current
       while a pixel or the test mirror is selected
   * - IBCCI, IBJ, IBOTA
     - bias input
     - 2.5 uA (conveyor), 3 uA (fine memory current J), 4 uA (integrator),
       each sourced into the pin
   * - IBTS, IBTL
     - bias input
     - 0.3 uA slope threshold and 3.5 uA level threshold, each pulled out
       of the pin
   * - ITEST
     - input
     - Test current, 0 to 10 uA, pulled out of the pin
   * - BUS, RSTG, SELB
     - pixel side
     - Column bus, and the reset and select gates of the pixel row
   * - DRO, INA
     - output
     - Delta-reset current out of memory D, and the integrator input it
       drives
   * - OUTP, OUTN
     - output
     - Integrator outputs (V_OD = OUTP - OUTN), 0.1 V/uA with nominal
       cap_cmim. The gain follows the cap_cmim corner, and calibration
       removes it
   * - FLAG
     - output
     - Comparator decision at VDIG levels, to the sequencer
   * - P_*
     - input
     - Twenty phase lines from the sequencer at VDIG levels

The following table gives the references and bias currents that the
benches supply. Every reference is fed through 100 Ohm and ramps up with
VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 20 50

   * - Name
     - Value
     - Sets
   * - IRST
     - 1 uA into vrstref
     - VRST, so that the reset current of M2 is about ten times IRST at
       every corner
   * - ILOG
     - 1 uA into vlogref
     - VLOG, so that a 500 nA pixel settles with about 1 uA of readout
       current at every corner
   * - VY
     - VDD - 0.25 V
     - Triode drain-source voltage of the readout transistor M2
   * - IBTS, IBTL
     - 0.3 uA, 3.5 uA
     - Slope and level thresholds of the mode flag
   * - Clock
     - 10 MHz at VDIG
     - Every window is a whole number of periods

3. Operation
============

3.1 Pixel frame
---------------

The photodiode node PD (about 36 fF with the 20 fF photodiode, the 10 fF
cap_cmim trim and the devices) is reset hard to VRST and then integrates
the photocurrent for 20 us. Light raises PD, and the readout transistor M2,
in triode with 0.25 V across it, lowers its current as PD rises. Once PD
nears the level set by VLOG, the reset transistor M1 conducts in weak
inversion and PD follows the photocurrent logarithmically. The frame
period is 25.3 us, and the readout of one frame overlaps the integration
of the next.

The following table gives the pixel frame, with times in us from the
reset release that starts integration. The phases follow the clock by the
sequencer's output delay.

.. list-table::
   :header-rows: 1
   :widths: 12 16 60

   * - Step
     - Time
     - Action
   * - Integrate
     - 0 to 20.0
     - RSTG at VLOG
   * - Sample 1
     - 11.9 to 14.0
     - SEL on. D stores the bus copy I_S1 (coarse, then fine)
   * - Sample 2
     - 17.9 to 20.0
     - SEL on. S stores I_S2, and the end of its fine phase ends the
       integration
   * - Slope
     - 20.1 to 21.7
     - D into INA, then S and IBTS into INB. SLOPE is latched at 21.5
   * - Reset
     - 20.2 to 25.3
     - RSTG at 0. SEL on from 22.9. D stores Z less the output of S,
       I_R - I_S2
   * - Level
     - 25.3 to 26.9
     - D into INA, then IBTL into INB. LEVEL is latched at 26.7
   * - Output
     - 26.9 to 28.1
     - D into INA from 27.1 to 27.6, where the DRO current gives I_DR.
       V_OD holds I_DR from the close of the window at 27.6 until the
       INA hold closes at 27.7, and must be read there. From 27.7 both
       inputs are held at VCMI, and V_OD drifts with the integrator's
       offset until the reset at 28.1

Every integrating window lasts 0.5 us and starts with a one-period
integrator reset and a one-period gap. One input takes a current while the
other is held at VCMI, so V_OD is 0.1 V/uA with nominal cap_cmim. Phases
that share a node never overlap and are one period apart.
The integrator reset closes one period after the latch falls, so the
comparator releases before its inputs are pulled together. The reset
before the Output window is therefore one period long. The phase lines
switch at 44 instants of a pixel frame, of a memory-S check frame and of
a test frame alike (sequencer bench, seq_instants). Each phase line
reaches its switches through a level shifter with edges of 0.5 to 1.0 ns
into 50 fF of wire and the gates. A falling line lags a rising one by
0.4 to 0.9 ns, so complementary phases on one clock edge overlap by that
much (design notes 9.3).

The OTA core of the integrator sleeps while the integrator is held in
reset. Its enable (P_I_ON) rises 1.2 us before each reset release, at 19.0
and 24.2 us, and falls one period after the integrator reset closes
behind the Slope and Output integrations, at 21.8 and 28.2 us, so the core
is on for 6.8 us of every frame. The bias, the common-mode
loop and the VCMI buffer stay on.

3.2 Mode flag
-------------

The flag is LOG when LEVEL shows I_R - I_S2 above IBTL and SLOPE shows
I_S1 - I_S2 below IBTS. A dim pixel has a small level and is linear
whatever its slope. A linear pixel above the level threshold still moves by
more than IBTS between the samples, and a log pixel has settled, so its two
samples agree. Both raw samples are integrated in equal windows, so the
errors of the two memories cancel in the slope.

3.3 Test mode and the memory-S check
------------------------------------

With TEST_EN asserted at a frame start, the pixel is held in reset with SEL
off and the test mirror drives the bus in the reset slot, so I_DR is the
mirrored ITEST. The test frame keeps the pixel frame's timing, and a change
of mode takes effect at the next frame start. ITEST of 1 uA gives a linear
flag and 9 uA a log flag, which tests the flag path of every column.

The sequencer counts frames from reset, and a test frame with an odd count
(the first after reset among them) checks memory S. The mirror is then also
on through sample 2, so S stores ITEST and I_DR is ITEST less the
copy out of S. At 10 uA the flag must read linear and I_DR must be near
zero, so a dead memory S or a stuck slope decision fails the production
test.

3.4 Valid frames
----------------

Every frame gives a valid reading and a right flag, except the first
pixel frame after power-up below the knee. That frame starts its
integration 0.53 us after the supply ramp, while VRST and VLOG are still
settling, so PD starts 55 to 76 mV below its later level (design notes
8.8). Its flag is right, but its I_DR must be discarded. The first frame
after a change of mode, in either direction, is valid.

The following table gives I_DR in uA of the first three frames after
power-up and after each change of mode, as the DRO current averaged in the
output window. The figures come from ``make
frames`` on commit 147988e (column_frames, schematic with the memory pair
extracted). Test frames read ITEST of 1 uA, and the odd ones are memory-S
check frames, which read near zero. Every flag was right.

.. list-table::
   :header-rows: 1

   * - Frames 1, 2, 3
     - Light
     - tt
     - ss_cold
     - ff_hot
   * - pixel, pixel, pixel
     - 10 pA
     - -0.219, 0.332, 0.325
     - -0.563, 0.258, 0.251
     - 0.209, 0.405, 0.397
   * - pixel, pixel, pixel
     - 500 nA
     - 9.423, 9.424, 9.424
     - 9.308, 9.308, 9.308
     - 9.544, 9.544, 9.544
   * - check, pixel, pixel
     - 10 pA
     - 0.016, 0.332, 0.324
     - 0.014, 0.257, 0.251
     - 0.021, 0.402, 0.397
   * - check, pixel, pixel
     - 500 nA
     - 0.016, 9.423, 9.424
     - 0.014, 9.308, 9.308
     - 0.021, 9.544, 9.544
   * - pixel, test, check
     - 10 pA
     - -0.219, 1.004, 0.007
     - -0.563, 1.001, 0.004
     - 0.209, 1.006, 0.010
   * - pixel, test, check
     - 500 nA
     - 9.423, 1.004, 0.007
     - 9.308, 1.001, 0.004
     - 9.544, 1.005, 0.010

The sign-off judges frame 2 of column_flag (the first pixel frame after a
check frame), frame 2 of column_test (the first test frame after a check
frame) and both frames of column_switch (the first pixel frame after
power-up at 500 nA, on its flag, and the first test frame after a pixel
frame).

4. Electrical characteristics
=============================

Every figure in this section comes from one run of .ci/run in a clean clone
of commit 4694fb4, except section 4.5, which names its runs. A later run
on commit 99be431 (the integrator reset one period after each latch, the
VRST loop's larger compensation capacitor, the memory benches driven
through the column's level shifter) changed the following figures, and
left the others within a few tenths of a percent. The following table
gives them from that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - 4694fb4
     - 99be431
   * - Memory error at 10 uA, worst of five corners (extracted)
     - 21.1 nA (ss_cold)
     - 16.9 nA (sf_hot)
   * - Memory pattern, worst of three corners (extracted)
     - 25.1 nA (ss_cold)
     - 11.1 nA (ff_hot)
   * - VRST loop phase margin, worst of three corners (schematic)
     - 57.9 deg (ss_cold)
     - 66.5 deg (ss_cold)
   * - VRST line 1 us after a release (schematic)
     - 0.013 mV
     - 0.022 mV
   * - VRST start-up (schematic)
     - 0.58 us
     - 0.72 us
   * - Model against transistors at tt (model and extracted pair)
     - 0.48 % FS (5 nA)
     - 1.08 % FS (100 pA)
   * - Power at tt, 10 pA (extracted pair)
     - 0.385 mW
     - 0.386 mW The view of each figure is given with it: whole-column
figures are transient runs of the complete column with the sequencer in
d_cosim, with the memory pair simulated from its capacitance extraction
and every other block from its schematic (marked extracted pair). Block
figures are from the block's own testbench (schematic, or extracted for the
pair). Model figures come from the Python model, fitted in the same run to
short block simulations at the corner of the run. Corners are tt (3.3 V,
27 C), ss_cold (3.0 V, -20 C, passives wcs) and ff_hot (3.6 V, 85 C,
passives bcs). Limits are the specification's, or the project's own where
marked.

4.1 Whole column
----------------

The following table gives the whole-column figures.

.. list-table::
   :header-rows: 1
   :widths: 38 18 26 12

   * - Parameter
     - Limit
     - Figure (worst, where)
     - View
   * - Mode flag at 10 pA, 100 pA, 5 nA and 500 nA
     - correct
     - correct at every corner
     - extracted pair
   * - Weakest linear pixel (I_DR at IBTL: 490, 450, 550 pA)
     - correct, slope V_OD at least 54 mV (own)
     - correct, 76.3 mV (ss_cold)
     - extracted pair
   * - Power per column, pixel frame
     - at most 0.7 mW at tt (0.63 mW own)
     - 0.385 mW (tt, 10 pA), vrstref and vlogref counted whole
     - extracted pair
   * - I_DR at 500 nA, DRO current
     - 8 to 12 uA
     - 9.31 uA (ss_cold), 9.42 uA at tt, 9.54 uA at ff_hot
     - extracted pair
   * - Test-mode readout error on the DRO current, ITEST of 1 and 9 uA,
       uncalibrated
     - at most 5 % FS
     - 0.19 % FS (ss_cold, 9 uA)
     - extracted pair
   * - Column offset after delta-reset, mean and 3 sigma of 30 samples at tt
     - within 200 nA
     - 23.5 nA (DRO current, test frame at ITEST 0)
     - extracted pair
   * - Memory-S check frame, I_DR at 10 uA on the DRO current, 30 samples
       at tt
     - within 200 nA (own)
     - 22.4 nA
     - extracted pair
   * - Photodiode against VRST at the end of reset
     - at most 10 mV (own)
     - 3.3 mV (ss_cold, 500 nA)
     - extracted pair
   * - Integrator inputs from VCMI inside the windows
     - at most 20 mV (own)
     - 47.0 mV (ff_hot, 10 pA), unmet, out of reach
     - extracted pair
   * - Test frame after a 500 nA pixel frame, and the reverse, DRO current
     - flag kept, at most 5 % FS (own)
     - kept, 0.055 % FS
     - extracted pair

The DRO current in this table is averaged inside the output window, from
27.15 to 27.58 us. A reading of V_OD adds the integrator's own offset,
which the column offset above leaves out.

4.2 Blocks
----------

The following table gives the block figures.

.. list-table::
   :header-rows: 1
   :widths: 38 18 26 12

   * - Parameter
     - Limit
     - Figure (worst, where)
     - View
   * - Memory error at 10 uA, 1 us phases, each memory, five corners
     - at most 100 nA
     - 21.1 nA (ss_cold)
     - extracted
   * - Memory pattern of five currents, 0 to 10 uA
     - at most 100 nA
     - 25.1 nA (ss_cold)
     - extracted
   * - Column bus from VY, 0 to 10 uA
     - at most 30 mV
     - 3.3 mV (ff_hot)
     - schematic
   * - Z current overshoot for a 10 % bus step, 2 pF bus
     - at most 20 %
     - 10.1 % (ff_hot, 1 uA)
     - schematic
   * - Conveyor start-up after the supply ramp
     - at most 10 us
     - 4.1 us (ff_hot, no bus current)
     - schematic
   * - Integrator phase margin, free and both hold states
     - at least 55 deg
     - 70.4 deg (ss_cold)
     - schematic
   * - Integrator common-mode phase margin, same states
     - at least 45 deg
     - 70.3 deg (ff_hot)
     - schematic
   * - Integrator start-up, output common mode within 50 mV
     - at most 10 us
     - 2.02 us (ss_cold)
     - schematic
   * - Slope comparison error, two single-sided windows
     - at most 10 mV (own)
     - 7.7 mV (ss_cold)
     - schematic
   * - Comparator offset, mean and 3 sigma of 30 samples at tt
     - within 8 mV (own)
     - 7.24 mV
     - schematic
   * - Smallest decade step of I_DR from 5 to 500 nA
     - at least 0.2 uA (own)
     - 0.92 uA (ss_cold)
     - schematic
   * - Linear-log knee
     - 0.5 to 2 nA (own)
     - 0.96 (ss_cold) to 1.23 nA (ff_hot)
     - schematic
   * - Test-mirror gain error at 10 uA, and its 3-sigma spread at tt
     - within 1 % (own)
     - 0.006 %, spread 0.84 %
     - schematic
   * - VRST reference loop phase margin, a pixel in reset on the line
     - at least 45 deg (own)
     - 57.9 deg (ss_cold)
     - schematic
   * - VRST line 1 us after a reset release, against its level 3 us after
     - within 10 mV (own)
     - 0.013 mV (ss_cold, 10 pA)
     - schematic
   * - VRST start-up after the supply ramp
     - at most 10 us (own)
     - 0.58 us (ss_cold)
     - schematic
   * - Integrator core wake-up, output common mode and VCMI settled
     - within the 1.2 us lead (own)
     - 0.44 us (ss_cold)
     - schematic
   * - Conveyor Z-copy gain, mean and 3 sigma of 30 samples at tt
     - within 5 % (stretch)
     - -4.10 to +3.35 %
     - schematic

4.3 Model
---------

The following table gives the figures of the model. Linearity is judged at
every corner and the agreement at tt, as the specification states.

.. list-table::
   :header-rows: 1
   :widths: 38 18 26 12

   * - Parameter
     - Limit
     - Figure (worst, where)
     - View
   * - Linearity after calibration, ITEST 0 to 10 uA, 3-sigma offset included
     - at most 1 % FS
     - 0.41 % FS (ff_hot), record 0.243 % FS (section 4.5)
     - model
   * - Model against transistors on I_DR, 100 pA and 5 nA at tt
     - at most 3 % FS
     - 0.48 % FS (5 nA, 7.514 against 7.466 uA)
     - model, extracted pair
   * - Intrascene dynamic range
     - at least 90 dB (stretch)
     - 104.8 dB (ff_hot)
     - model, noise estimate
   * - Uncalibrated square-law error of the pixel
     - stated
     - 3.3 % (tt), 5.3 % (ss_cold), 2.8 % (ff_hot)
     - model

4.4 Sequencer
-------------

The following table gives the figures of the logic.

.. list-table::
   :header-rows: 1
   :widths: 38 18 26 12

   * - Parameter
     - Limit
     - Figure
     - View
   * - Failures of the self-checking testbench against its reference model
     - 0
     - 0
     - RTL, Icarus
   * - Output bits unknown after reset, 108 cases
     - 0
     - 0
     - RTL, Icarus
   * - Routing violations in the stock OpenROAD flow
     - 0
     - 0
     - routed
   * - Worst setup slack, slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 49.5 ns (slow)
     - routed, flow's SPEF
   * - Worst hold slack, same
     - at least 0 ns
     - 0.13 ns (fast)
     - routed, flow's SPEF

The routed sequencer holds 628 cells (34 registers) and 6666 um2 of cell
area on a die of 180.4 by 180.4 um (flow/results.txt).

4.5 Linearity and spreads
-------------------------

The following table gives the calibrated test-mode linearity of the whole
column on transistors beside the model's. The transistor figures come from
one run of ``make linearity`` at commit f4e956a (column_test at nine ITEST
levels from 0 to 10 uA, calibrated at 0, 1 and 9 uA by model/calibrate.py,
V_OD read at 27.7 us, memory pair extracted and rest schematic), recorded in
doc/linearity.rst. The model figures come from the model bench in the CI run on 4694fb4, with
memory D read 2.1 us after its write (design notes 7.10). The model bench prints the record and the ratio as
linearity_record_pct and linearity_ratio.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (% FS)
     - Model (% FS)
     - Model over transistors
   * - tt
     - 0.147 (5 uA)
     - 0.367
     - 2.49
   * - ss_cold
     - 0.075 (3 uA)
     - 0.334
     - 4.47
   * - ff_hot
     - 0.243 (5 uA)
     - 0.411
     - 1.69

The model reaches two thirds of the transistor figure at every corner and
overstates it at each.

The following table gives the spreads under fixed-seed mismatch at tt,
from the transistor samples and from the model's Pelgrom estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistor samples
     - Model
   * - Column offset after delta-reset, 3 sigma about the mean
     - 7.0 nA about a mean of 16.5 nA (DRO current, test frame at ITEST 0,
       column_test, 30 samples, extracted pair, CI run on 4694fb4)
     - 3.4 nA (fine switches of S and D)
   * - Pedestal, sigma
     - 12 nA about a mean of 0.203 uA (pixel_pedestal, 30 samples,
       schematic, CI run on 4694fb4)
     - 2.3 nA (reset and readout transistors)
   * - Uncalibrated gain of the conveyor's Z copy, 0 to 10 uA
     - mean -0.38 %, sigma 1.24 %, mean less and plus 3 sigma -4.10 to
       +3.35 % (cci_gain, 30 samples, schematic, CI run on 4694fb4)
     - not modelled

The model's spreads stay below the samples'. The memory pair alone gives
a sigma of 1.7 nA in a short memory transient, against the model's
1.2 nA, and the rest of the offset spread comes from blocks outside the
pair (design notes 7.11), which the model does not hold yet. The
conveyor's gain spread is the uncalibrated gain spread of the column. The
ITEST calibration removes it, and its 3-sigma band lies inside the 5 % of
the uncalibrated test-mode readout.

5. Transfer and the flag near the knee
======================================

Figure 1 is regenerated from the CI run on 4694fb4. The tables and figures
of sections 5 to 8 (flag band, pedestal, VY pin current, noise) are those
of the CI run on 099197c, before VRST came from vrstref and before the
integrator's core slept outside its windows, and were not regenerated for
this column. Section 4 and the README give the present figures of the rows
that they share (knee, pedestal, power), and the noise estimate of the
model bench in the run on 4694fb4 is 15.2 to 16.3 nA.

Figure 1 gives I_DR against photocurrent at the three corners, with the
whole-column runs as points and the model as lines. The linear range rises
at about 5.8 nA of I_DR per pA at tt (model), the knee lies near 1 nA, and
the log range spans about the top 2.8 uA of the output, with decade steps of
0.98 uA or more.

.. figure:: plots/transfer.png

   Figure 1. I_DR against photocurrent (CI run on 4694fb4). Points: whole
   column, schematic with the memory pair extracted. Lines: model.

In transistor simulation a dark photodiode node receives about 5 pA, the
gmin that ngspice places across the photodiode model's junctions, so every
transistor run at 10 pA reads about 15 pA. The model keeps the same
leakage so that the two agree. It is a simulator current, not a figure of
the kit's junction.

The flag changes from linear to log where the slope of the pixel, the
difference of its two samples less IBTS, falls through zero. Close to that
point the decision is uncertain by the comparator's 3-sigma offset
(7.24 mV) and the slope comparison error (7.5 mV). The following table
gives the band of photocurrent in which the slope V_OD lies within
14.74 mV of zero, from the model's transfer table (8 points a decade,
interpolated in log photocurrent) by ``python3 scripts/flag_band.py
build/signoff/biolinlog/spec 14.74``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Slope through zero
     - I_DR in the band
   * - tt
     - 1.42 to 1.61 nA
     - 1.51 nA
     - 6.42 to 6.49 uA
   * - ss_cold
     - 1.25 to 1.53 nA
     - 1.37 nA
     - 6.43 to 6.53 uA
   * - ff_hot
     - 1.51 to 1.66 nA
     - 1.58 nA
     - 6.09 to 6.16 uA

A pixel in the band reaches the log clamp between its two samples. Read
as linear, it gives a value near the knee level, and its error stays within
the knee ratio of 20/14 of the integration times. Below the band the level
decision flags a pixel linear as long as I_DR lies below IBTL, and from the
IBTL crossing (520 to 600 pA) up to the band the slope decision does it,
with at least 76 mV of slope V_OD at the crossing.

6. Reset-release pedestal
=========================

The release of the hard reset couples the reset transistor's channel
charge onto PD, so every linear-mode I_DR carries a pedestal. The
following table gives it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - View
   * - Pedestal, dark pixel (pixel_pedestal)
     - 0.12 (ss_cold), 0.23 (tt), 0.31 uA (ff_hot), limit 0.5 uA (own)
     - schematic
   * - Mean less and plus 3 sigma, 30 samples at tt
     - 0.213 to 0.246 uA
     - schematic
   * - Release step on PD, and pedestal, at tt
     - 35.5 mV, 0.241 uA
     - model
   * - Pedestal sigma at tt (Pelgrom, reset and readout transistors)
     - 2.8 nA
     - model

The pedestal is the same in the reset sample and in every signal sample of
a linear pixel, so it appears as an offset of the linear range. ITEST
calibration does not see it, because the pixel takes no part in a test
frame. Its spread sets part of the floor of the intrascene range
(section 8). The 30 transistor samples at tt give a sigma of 5.6 nA, about
1 pA of photocurrent at the linear gain, and the model's Pelgrom estimate
of 2.8 nA covers only the reset and readout transistors, so the model's
floor is the lower of the two.

7. VY pin current
=================

The VY pin sources the bus current while a pixel or the test mirror is
selected. The following table gives it over a pixel frame at tt, from the
whole-column runs (extracted pair).

.. list-table::
   :header-rows: 1

   * - Photocurrent
     - Mean over the frame
   * - 10 pA
     - 3.37 uA
   * - 100 pA
     - 3.30 uA
   * - 5 nA
     - 2.15 uA
   * - 500 nA
     - 1.74 uA

The mean falls with light because the readout current of the pixel falls.
Over the corners it lies between 1.71 and 3.37 uA. The largest current in
the judged frame, 13.0 to 13.1 uA, flows at its start, while the test
mirror of the preceding 10 uA test frame is still selected. A VY source
must therefore hold its level at 13 uA.

8. Noise
========

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every noise figure here is an estimate. It comes from .noise
in separate decks in which every fully-on switch is replaced by its
on-resistance, integrated over the window of each sample and referred to
I_DR. The following table gives the estimate at tt (model bench).

.. list-table::
   :header-rows: 1

   * - Source (estimate)
     - Noise in I_DR, rms
   * - Photodiode reset, kT/C on 36 fF
     - 5.0 nA
   * - Memory S sampling
     - 7.8 nA
   * - Memory D sampling
     - 8.4 nA
   * - Integrator, in the window
     - 9.6 nA
   * - Integrator, reset
     - 1.4 nA
   * - Total
     - 15.9 nA (15.2 at ss_cold, 16.5 at ff_hot)

The common-mode feedback devices of the integrator give most of its share.
The total lies above the 15 nA budget of the architecture at tt and
ff_hot. The floor of the intrascene range is the noise estimate and the
pedestal spread referred to photocurrent, 2.5 to 3.1 pA, and its top is
500 nA at every corner, so the dynamic range is 104.1 to 106.0 dB (model,
with the noise estimate). Taking the pedestal sigma of the 30 transistor
samples (5.6 nA) in place of the model's 2.8 nA raises the floor at tt from
2.79 to 2.91 pA, and the range falls from 105.1 to 104.7 dB (root-sum-square
of the same figures, not a model run).

9. Calibration
==============

The production tester reads every column in test mode at ITEST of 0, 1
and 9 uA. The reading at 0 is subtracted first, so the column offset stays
out of the fit. The rest is fitted to r = gain I / (1 - k I), with r the
reading less the zero and I in uA, and the calibrated current is
I = r / (gain + k r). model/calibrate.py does this for one column. A
missing, repeated, garbled or non-rising reading fails with a message, and
no table is written.

The readings file holds one line for each ITEST, the ITEST in uA and the
reading (V_OD read after the output window closes at 27.6 us and before
the INA hold closes at 27.7 us, or any number proportional to it).
The lookup table holds the column's name, the zero, gain and k, each on a
line of its own, the line "table", and then one row for every 0.1 uA from
-0.5 to 12 uA with the raw reading and the current in uA that it stands for.
The following table gives the calibration figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - View
   * - Linearity after calibration, ITEST 0 to 10 uA, with the 3-sigma
       column offset of either sign
     - 0.367 (tt), 0.334 (ss_cold), 0.411 % FS (ff_hot); transistor record
       0.147, 0.075 and 0.243 % FS (section 4.5)
     - model
   * - Test-mirror gain error at 10 uA
     - 0.006 % at worst
     - schematic
   * - Test-mirror gain spread, 3 sigma of 30 samples at tt
     - 0.84 %
     - schematic
   * - Pixel-mode accuracy after calibration at full scale
     - 1.25 % of 10 uA (3 sigma)
     - mirror spread and model linearity

A pixel reading does not pass through the test mirror, so the mirror's own
gain error stays in every calibrated pixel reading. The pixel-mode
accuracy above is the mirror's 3-sigma spread at full scale added to the
linearity after calibration. The pixel's own square-law response is not
calibrated either: the readout transistor departs from proportionality by
up to 3.3 % (tt), 5.3 % (ss_cold) and 2.8 % (ff_hot) between 20 pA and the
IBTL crossing (model), and this is stated apart from the column's
calibrated accuracy.

The model characterises the memories and the integrator at seven stored
currents from 0 to 10 uA with cubic fits, and section 4.5 compares its
linearity with the whole column's. The memory pattern bench bounds the
memory's share, since the error of
either memory stays within 25.3 nA (0.25 % FS) at five currents from 0 to
10 uA at the three corners (figure 2).

.. figure:: plots/memory_error.png

   Figure 2. Memory error against stored current, srmem_pattern (CI run on
   099197c). Memory pair extracted, conveyor and integrator schematic.

10. Integrator loop
===================

Figure 3 gives the differential loop gain of the integrator, found by
Tian's method with both inputs free. The phase margins of both loops in
every hold state are in section 4.2.

.. figure:: plots/integrator_loop.png

   Figure 3. Integrator differential loop gain (CI run on 4694fb4),
   schematic.

11. Layout of the memory pair
=============================

The memory pair is drawn by layout/srmem_pair.py from the kit's PCells.
The coarse PMOS units of S and D are interdigitated common-centroid with
dummies at both ends, and the fine NMOS units likewise, so that injection
and feedthrough match between the two memories. The layout is DRC-clean
and matches its schematic in netgen LVS (signoff/srmem_pair.toml, SIGNOFF
PASS in the CI run on 4694fb4), and every bench that holds the pair
simulates its capacitance extraction.

.. figure:: srmem_pair_layout.png

   Figure 4. Drawn memory pair, written by make layout and pictured by
   layout/plot_layout.py at commit a38355a (layout view). The one later
   change to layout/srmem_pair.py renames a variable.

12. Open items
==============

The following table gives the figures that are not met. signoff/pending
holds each with its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - State
   * - Integrator inputs from VCMI inside the windows
     - 30.8 to 43.9 mV against 20 mV (own row)
     - out of reach after three attempts with a single-stage pair
   * - Slope comparison error, ss devices with bcs capacitors, 3.0 V,
       -20 C (crossing)
     - 15.1 mV against 10 mV
     - unmet after five recorded attempts on the integrator's bias

The crossing figures come from one run of make crossings on commit
5b06cf7, outside CI (schematic with the pair extracted), and the attempts
from single block runs outside CI that the design notes list.
