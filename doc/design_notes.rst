..
   ----------------------------------------------------------------------
   design_notes.rst  Design failures met and their fixes
   ----------------------------------------------------------------------

=======================
biolinlog design notes
=======================

Each note records a failure met while the column was designed, its cause
and the fix. Every figure is from the schematic, except those of the drawn
memory pair, which say extracted. Figures of the design as it now stands
come from the recorded run of .ci/run on commit 131ef8f. Figures of a
failure before its fix come from single-bench runs with ``signoff sim`` at
the corner named, made while designing, which CI does not repeat.

1. Whole-column testbench
=========================

1.1 Operating point of the whole column
---------------------------------------
The operating point failed through gmin and source stepping and fell back
to a transient start, which alone took about 90 s. Latches, cross-coupled
level shifters and storage gates behind open switches have no unique DC
solution. Every supply, reference and bias current of the testbench now
ramps from zero over 200 ns, so the operating point is the trivial one with
the circuit off, and the column powers up as it does on the chip.

1.2 Clock edges on the analog time grid
---------------------------------------
An analog-controlled d_osc clock placed its edges on the analog time grid.
After a rejected analog step d_cosim reported "XSPICE time is behind vtime"
and ngspice stopped with "timestep too small". The clock is now a gated
digital ring (one d_nand with 50 ns delays), so its edges fall on exact
times.

1.3 Output delay of d_cosim
---------------------------
With the default output delay of 1 ns d_cosim shortened accepted analog
steps to show its outputs, and ngspice then stepped back behind the
cosimulation's own time. An output delay of 30 ns, longer than the largest
analog step of 20 ns, lets every output leave directly. Every phase edge is
30 ns after its clock edge, and the measurement windows allow for it.

1.4 Digital and analog nets with one name
-----------------------------------------
The sequencer's digital outputs rstg and selb had the names of the analog
RSTG and SELB lines at the top of the testbench. ngspice joined them, RSTG
was driven to VDD through the level shifter's output junction, 0.9 mA
flowed into the VLOG source, and the power figure came out negative. The
digital nets now carry the prefix ``seq_``.

1.5 vlnggen and vector ports
----------------------------
vlnggen reads the width of a Verilator port from its macro name, and a port
of 17 to 32 bits has none, so a 20-bit output vector gave no outputs at all.
The wrapper's output vector is 33 bits wide. d_cosim also takes the nodes of
a vector from the most significant bit down, which the node lists follow.

1.6 Param measures in a large deck
----------------------------------
Every ``.meas ... param='...'`` of the whole-column benches printed
"failed" after "insertnumber: fails", although the same lines work in a
small deck. ngspice loses the placeholder of the expression once a deck has
about 1,500 of them. Derived figures are now computed inside par()
expressions of find, avg and max measures, and no bench uses a param
measure.

1.7 Full-scale first frame that was not
---------------------------------------
The whole-column benches were meant to judge a frame that follows a test
frame at 10 uA, but ITEST switched to the judged value 15 us after the
start, before the reset slot of frame 1, so frame 1 read the judged ITEST
(0 in column_flag) and left the memories almost empty. The fault dated from
the change that gave test frames the pixel frame's timing. ITEST now
switches 5 us into frame 2, between the last mirror use of frame 1 and the
first of frame 2. With memory S holding 10 uA into frame 2, as it does
after any dark pixel frame, the power read by column_flag at tt and 10 pA
rose from 0.690 to 0.724 mW (schematic, ``signoff sim`` of column_flag at
tt, 10 pA). The difference is the stored current parked on VCMI.

1.8 Flag into the sequencer
---------------------------
FLAG swung from 0 to VDD into the 1.2 V sequencer, and the testbench's
bridge switched at VDD/2, above VDIG. No 1.2 V standard cell behaves so. A
down-shifter (two thick-oxide inverters on VDIG) now drives the sequencer's
input, the testbench loads it with the input of a unit inverter of the
kit's standard cells, and the bridge switches at VDIG/2.

1.9 Measure that divides by a current from zero
-----------------------------------------------
The first testmirror_gain deck computed the gain error inside par() as the
ratio of the output to the input current. ngspice places such an
expression in a hidden source, which divided by zero at the start while
ITEST was still zero, and the run stopped with "timestep too small". The
deck now averages both currents in plain measures and divides them in a
param measure, which a deck of this size allows.

1.10 Tolerance of the whole-column runs
---------------------------------------
With the reltol of 1e-4 that every bench kept, a column_test run at tt
took 95 s for 14,073 accepted and 4,329 rejected time points, 83 % of it in
device evaluation, and CI stood at 144.8 of its 150 CPU-min before the model
and the sequencer's benches. Raising trtol or itl4 changed nothing, so the
steps are set by the relative tolerance. At 1e-3 the transient stopped with
"timestep too small" at the photodiode junction, at 3e-4 a column_test run
took 68 s and its offsets moved by 0.1 nA. The rig now sets 3e-4 for every
whole-column run and the block benches keep 1e-4. Six runs at the three
corners (column_flag, column_test, column_switch) were 35 to 42 % shorter,
and moved I_DR by at most 0.3 nA and the slope V_OD by at most 0.07 mV
against the CI run on 131ef8f (runs outside CI, schematic with the pair
extracted).

1.11 Truncation tolerance under XSPICE
--------------------------------------
The trtol raised in 1.10 had no effect, because ngspice sets it to 1 in
any deck with XSPICE devices and says so in the log ("Reducing trtol to 1
for xspice 'A' devices"). Only the control variable xtrtol overrides it.
A column_test run at tt spent most of its 10,616 accepted time points in
clusters of about 90 steps after each phase edge, 20 to 30 ps long while
the level shifters and the memory's phase inverters switch, and 83 % of
its time in device evaluation. With xtrtol at 3 and KLU the same run took
52 s in place of 76 s and its offsets moved by less than 0.1 nA. A reltol
of 5e-4 on top took another 7 % off and moved column_flag at ss_cold and
ff_hot by at most 0.3 mV of V_OD, but in a CI run on commit 64bb5f5 three
of the 57 whole-column runs stopped with "timestep too small" (a mismatch
sample at the photodiode junction 0.44 us into start-up, and ff_hot at
5 nA at VY), so the rig keeps 3e-4. An xtrtol of 4 or 7 stopped the same
way at tt, and the trapezoidal rule at ss_cold. In the crossings run on
commit 93e84bc (the per-pixel VRST references in place) xtrtol 3 stopped
column_flag at ff, 3.6 V, -20 C and 50 nA at the photodiode junction, and
the same deck completed at xtrtol 1 (113 s) and 2 (93 s) with the same
I_DR, so the rig sets 2.
Compressing the idle stretches of the test frames cut the time points by a
quarter but not the CPU time, since an idle step costs a fraction of an
edge step, and it moved the check frame's offset from 16.5 to 2.7 nA, so it
was dropped. Runs outside CI, schematic with the pair extracted.

1.12 Solver of the multi-pixel benches
--------------------------------------
With a VRST reference for each of its fifteen pixels, pixel_transfer took
1032 CPU-s at ss_cold against 60 s at tt. 149 of the first 174 s went to
matrix factorisation, 68 ms each, because the default solver's pivot order
had turned poor for the 6225 equations at that corner. On KLU the same run
took 75 s with the same figures to the last digit printed, so pixel_transfer
and pixel_log now set KLU (single runs outside CI, schematic).

2. Pixel and flag thresholds
============================

2.1 Level threshold against the dark offset
-------------------------------------------
At the release of the hard reset the reset transistor's gate swing pulls
the photodiode up by 106 to 117 mV, which appears as 1.1 to 1.2 uA of dark
offset in I_DR. The photodiode node is also 27.7 fF in all, not the 20 fF of
the junction alone. A 100 pA pixel therefore reached I_DR of 2.07 uA, at the
2 uA level threshold, while its slope of 0.22 uA was below the 0.3 uA slope
threshold, so its flag rested on the integrator's error. IBTL was raised to
3 uA. By hand, with 10 uA/V of readout gain and the 1.1 uA offset, that
puts the level crossing near 260 pA, where the slope is about 0.55 uA. Only
100 pA and 400 pA were simulated near it, and both are flagged linear at
every corner. The pixel of 2.3 and the thresholds of 2.6 replace this
setting.

2.2 Log range at the slow, cold corner
--------------------------------------
With VLOG 1.65 V below VDD at every corner, the readout transistor neared
cut-off in the log region at ss and -20 C, and 50 nA and 500 nA gave the
same current (pixel_log, log_step_ua of -0.02 uA). VLOG now comes from the
replica cell vlogref: a diode-connected copy of the readout transistor
from VDD and two copies of the reset transistor down to VLOG, with 1 uA
pulled out of VLOG. A 500 nA pixel then settles with its readout
transistor at the replica's gate voltage, about 1 uA at every corner, so
both thresholds and the temperature move VLOG and not the log range.
log_step now reads 0.98 to 1.11 uA and the knee 0.97 to 1.10 nA at tt,
ss_cold and ff_hot (pixel_log and pixel_transfer, schematic).

2.3 Reset transistor size and the release pedestal
--------------------------------------------------
A 3/0.4 um reset transistor in the VDD well left the photodiode 31 mV above
VRST at 500 nA at ss, -20 C and 3.0 V, where body effect left it about
0.1 V of overdrive, so it was made 12/0.4 um. Its channel charge then
lifted PD by 106 to 117 mV at the release, a pedestal of 1.1 to 1.4 uA in
every linear I_DR. A 5 ns release of the wide device still left 0.85 to
1.06 uA, 30 fF more on PD 0.42 to 0.63 uA, and a 1 us release edge a 59 to
74 mV step (single runs, not repeated in CI).

The reset transistor now sits in its own n-well tied to PD. Free of body
effect it holds the hard reset with a 1/0.4 um device (reset_error at most
6.3 mV), and the pedestal is 0.12 to 0.31 uA at the three corners, with a
sigma of 5.5 nA over 30 samples at tt (pixel_pedestal, schematic). The
kit has no model of that well's junction to the substrate, which adds to
the PD capacitance and is left out. A run with 6 fF added moved the knee
to 1.15 nA at ss_cold and 1.32 nA at ff_hot.

2.4 Replica reservoir at power-up
---------------------------------
The reservoir capacitor of VLOG, which supplies the RSTG driver at each
release, was first tied to VDD. At power-up it followed VDD, and only the
1 uA reference pulled it down, so VLOG was still 104 mV off at ss_cold 2 us
after the first release (vlogref bench). Tied to VSS it settles within
0.1 mV.

2.5 Shared VY feed in multi-pixel benches
-----------------------------------------
With 13 conveyors on one 100 ohm VY feed, VY moved with the pixel currents
and I_R rose from 10.30 to 10.71 uA at tt (pixel_transfer). Each conveyor
now has its own 100 ohm from the VY source.

2.6 Level and slope thresholds
------------------------------
The PD node is now about 36 fF, so the linear gain fell to about 6 uA per
nA and the pixel whose I_DR crosses IBTL moved to about half the knee. The
weakest linear pixel is the one at that crossing, where the level
comparison is undecided and the slope decision alone flags it. With IBTL at
3.5 uA the crossing is 550 pA at tt, 520 pA at ss_cold and 600 pA at ff_hot,
and the integrator reads 58 to 64 mV at the slope decision there (column_flag
at each crossing, schematic, with the integrator before its power cut),
against three times the 8 mV comparator offset and the 10 mV window error.

3. Current conveyor and test mirror
===================================

3.1 Conveyor loop order
-----------------------
With the diode of the translinear pair on the X side the conveyor is a
saddle point, and its operating point latched at 140 uA or at zero. The
diode is on the Y side, X drives the mirror input and the mirror feeds the
Y diode.

3.2 Zero-current state
----------------------
At ss, -20 C and 1 uA of bus current the loop started off, with the bus
above VDD and Z at -2.6 uA. A standing 50 nA sink on the diode gate starts
it, at a cost of under 1 mV on the bus.

3.3 Overshoot of the Z current
------------------------------
With only the mirror input's own 0.2 pF against the 2 pF bus the Z current
overshot by 64 to 66 %. A 2.4 pF cap_cmim in series with about 2 kOhm of
rsil on the mirror input brings it to 5 to 10 % at every corner.

3.4 Test mirror glitch
----------------------
A replica fed at a tenth of ITEST settled too slowly when ITEST rose from
zero and threw a 2.8 uA glitch onto the bus. It is fed at a quarter.

3.5 Test-mirror gain spread
---------------------------
Under 30 mismatch samples at tt the test mirror alone read a gain spread of
2.2 % (3 sigma) at 10 uA with its 80/2 pair (testmirror_gain, schematic).
ITEST calibration fits each column's gain through this mirror, so its own
error stays in every calibrated pixel reading. The pair is now 250/5, with
the same width-to-length ratio and 7.8 times the area, and reads 0.83 %.

3.6 Conveyor benches at their operating point
----------------------------------------------
The parked memory's storage gates in cci_bus and cci_step have no DC path,
so both benches fell back to a transient operating point. Node sets helped
at tt and ss_cold only. The benches now ramp the supply, references and
bias from zero, so the operating point is the powered-down one.

3.7 Conveyor bias current
-------------------------
The conveyor drew 13.46 uA against its 12 uA budget. The cascode-gate
branches now run at a quarter and the bias diode at half of the pin
current, and the X, Y and Z sources are 48/2 um at about 1.9 uA. It draws
11.5 uA with the pin, and the X and Y sources keep 0.15 V above their
saturation voltage at ss_cold.

3.8 Test mirror after power-up
------------------------------
With ITEST at zero the gate of the 250/5 um mirror sits near VDD, and 1 uA
pulls it down over several microseconds. cci_bus read 0.23 uA at the
output 1.5 us after ITEST reached 1 uA. The bench holds 1 uA for 7 us, and a
tester that starts a test frame from zero ITEST must allow that time.

4. Current memory
=================

4.1 Coupling onto the coarse gate
---------------------------------
The fall of the memory node from the coarse to the fine phase coupled onto
the coarse gate and left about 1 uA of coarse error and a parked voltage
28 mV off. A 0.6 pF cap_cmim on each coarse gate fixes both.

4.2 Floating node between phases
--------------------------------
The memory node floated to VDD in the one-period gap between PARK and OUT,
and each read then dumped about 30 fC (60 to 100 nA). A keeper, enabled by
a local NOR of SMP, OUT and PARK, holds the node at VCMI in those gaps.

4.3 Fine storage capacitance
----------------------------
A 0.73 pF fine storage gate left 19 nA unsettled at 200 ns. It is back to
about 0.5 pF (gate and an 18 x 18 um cap_cmim), which is at least 0.44 pF at
the bcs corner.

4.4 Apparent droop
------------------
The memory showed 13 to 20 nA of droop over 10 us at 85 C, which scales with
ngspice's gmin across the open coarse switch. With gmin at 1e-15 it is
about 0.1 nA. The benches keep the default gmin, so their figures carry up
to about 5 nA of this artefact.

4.5 Storage capacitors of the drawn pair
----------------------------------------
In the first drawing the MIM capacitors of S and D stood 2.2 um apart, and
their top plates coupled GN_S to GN_D by 1.25 fF and GP_S to GP_D by
1.18 fF, so writing D disturbed the held gates of S. On the extracted pair
memory_error rose to 11.0 nA at tt and 36.3 nA at fs_cold, and
memory_pattern to 39.0 nA at ff_hot. With those couplings deleted from the
extracted netlist the tt error fell to 3.2 nA. The capacitors now stand
5.24 um apart with a TopMetal1 strip on the bottom-plate rail between them.
The couplings are 0.26 and 0.34 fF, and the errors are back near the
schematic's.

4.6 Coupling onto the fine gate of the drawn pair
-------------------------------------------------
The first extraction of the drawn pair gave memory errors of 195 nA (S)
and 112 nA (D) at tt. The fine gate GN coupled 1.8 fF to the dummy
switch's gate line, which ran between its two GN strips, and more to FI,
CO and N beside it. The gates of the three switches on GN now leave from
the far side of the NMOS row, GN rises in Metal3, and the GN and GP tracks
run between supply tracks. The keeper-enable track beside N (1.8 fF) and
N_S beside N_D (6 fF) shifted the read charge, so N is routed only in the
channel between the rows. FI coupled about 33 nA per fF onto N, and now
lies lowest in that channel and rises to Metal3 at its gate contact
(0.2 fF). The extracted errors are within about 2 nA of the schematic's
(srmem_error through signoff/srmem_pair.toml, every corner).

4.7 Fine units
--------------
The fine transistor of each memory and the VJ reference are two 1/2 um
units in parallel, so that they can be placed common-centroid. The
narrow-width effect of the 1 um units moved the schematic error by up to
5 nA (srmem_error, ss_cold 12.9 to 18.3 nA).

4.8 Junction area of the extracted dummy
----------------------------------------
Magic gives the half-size dummy switch, whose source and drain are both
GN, the Metal1 area and perimeter of the whole GN net as its junction
(as=1.32p, ps=15.9u in place of 0.102p and 1.28u). The extracted pair
therefore carries a few fF more junction capacitance and leakage on each
storage gate than it has, so its figures err on the safe side.

4.9 Wire loads around the drawn pair
------------------------------------
The column top carried no estimated load on a net inside the memory pair.
Its 50 fF on each phase line and its loads on Z, INA, INB and VCMI stand
for the routes between the level shifters, the conveyor, the pair and the
integrator, and they stay. The extraction adds the wiring inside the pair:
9 to 12 fF on each phase line, 5.8 fF on each input, 1.2 fF on each output
and 13.6 fF on VCMI.

5. Integrator and comparator
============================

5.1 Junction areas
------------------
Junction areas written in square metres with the micro suffix gave huge
junctions, the inverters took 1 us to switch, and the integrator never
integrated. Areas are given in square micrometres with the p suffix.

5.2 Common-mode loop range
--------------------------
The sense pairs of the common-mode loop saturated once the swing of each
side passed their linear range, and V_OD came out 14 % low. Sense devices
of higher overdrive (2/4 um) and a target near 0.43 VDD fix it.

5.3 Common-mode offset
----------------------
Mirror lengths of 1 um, unequal finger widths and an uncascoded load left
the output common mode 80 to 380 mV off its target. With 2 um mirrors,
equal fingers and a cascoded load it is within 5 mV.

5.4 Comparator hysteresis and glitch
------------------------------------
A NAND SR latch loaded the latch outputs according to its state and gave a
13 mV offset. Isolating inverters and a NOR latch remove it. With slower
latch devices both outputs fell below the inverter threshold and FLAG
pulsed. Low-threshold inverters and 1 um cross pairs fix that.

5.5 Comparator mismatch
-----------------------
The comparator's offset sigma was 3.85 mV with 10/2 um inputs. Inputs of
40/2 um and cross pairs of 8/1 um bring it to 2.40 mV (7.2 mV 3-sigma over
30 samples at tt).

5.6 Slope decision at 400 pA
----------------------------
In the whole column a 400 pA pixel was flagged log. The memories were
accurate (D delivered 6.847 uA for a stored 6.867 uA, S 5.863 uA for
5.884 uA), but the integrator lost about 72 mV of V_OD in the comparison.
The driven input sat 42 to 49 mV above VCMI, because the OTA needs 2I/gm of
input to deliver the window current. The held side's output follows the
output common mode, so each hold that opens or closes moves V_OD by about
twice the input excursion. The integrator_windows bench reproduces the case
(slope_error_mv of 107.6 mV at tt).

The tail was doubled to 72 uA with a 240/0.5 um input pair, and the common-
mode loop now holds the output common mode less the input common mode,
sensed by a second pair of sense devices that is switched in only while one
hold is closed. With both inputs floating the input sensing drove them
100 mV or more below VCMI, which is why it is gated. slope_error_mv is now
24 to 30 mV and the column flags are right at every corner, 400 pA
included. The error is still above the 10 mV row, because the output sense
pairs lose gain at large swing and, at 3.0 V, headroom. Narrower sense pairs
met the row at tt but gave 68 mV at ss_cold. The integrator then drew about
169 uA at tt. The cause turned out to be an offset of the sense pairs,
which 5.8 describes.

5.7 Input excursion
-------------------
The R2 row holds INA and INB within 20 mV of VCMI inside every window. The
first cut reached 80 to 146 mV over the readout, and the doubled tail about
40 mV inside the windows at tt. The centred sense pairs of 5.8, with a
480/0.5 um input pair on a 68 uA tail, read 36.6 to 44.4 mV. The driven
pair must take 2I/gm of input to deliver a 10 uA window, 28 mV at the
0.72 mS of each input device at tt and 19 mV even for an ideal
weak-inversion pair on this tail, before the held side, its switch and
VCMI add 5 to 10 mV. 20 mV would take about 2.5 times the tail, 0.35 mW
more, past the power row. After these three attempts the row is listed as
unmet and out of reach with a single-stage OTA.

5.8 Sense pairs off centre
--------------------------
A 4 um load finger against 3 um sink fingers gave a current ratio of 6.96
in place of 6.75, which left the common-mode sense pairs 30 mV off centre.
The output common mode then moved 16.7 mV at 1 V of V_OD, which became
about four times that in slope error. Twelve sink fingers against one load
finger of the same size took the slope error from 28 to 7.8 mV at tt
(integrator_windows).

5.9 Bias-pin shunt in the slope bench
-------------------------------------
A 100 Mohm shunt on the IBTS pin, which sits near 2.3 V, added 23 nA (8 %)
to the slope threshold and took 2.2 mV off V_OD at tt. The threshold
sources of every bench are now shunted by 10 Gohm or not at all.

5.10 Integrator power
---------------------
The integrator drew 168.6 uA. The tail is now 68 uA, the tops 17 uA, the
cascode-gate bias a quarter and the bias diode half of the pin current, the
common-mode sense tails are halved and the VCMI follower runs at 6 uA, for
134 uA in all. Bias devices of 1 and 2 um width at a quarter of the pin
current carried about 5 % more in every copy, so the bias diode keeps the
tail's 4 um finger. The VCMI follower's output resistance is 240 to 270 ohm
at the three corners. slope_error reads 2.8 to 7.5 mV, and about 5.7 mV of
the ss_cold figure is the +10 % of cap_cmim at wcs against the bench's
nominal 10 pF.

5.11 Core asleep in reset
-------------------------
The OTA core (tail, tops, sinks and cascodes, 102 uA) sleeps while the
integrator is held in reset, and I_ON wakes it twelve periods before each
reset release and keeps it on for one period after each integration, 6.7
of every 25.3 us. Asleep, a 240/0.4 um PMOS cuts the tail and tops from
VDD, the NMOS cascode gates are pulled to VSS, and both outputs are held on
a copy of the common-mode target. The common-mode loop, the bias and the
VCMI buffer stay on. column_flag at tt and 10 pA reads 0.369 mW against
0.608 mW with the core always on (schematic, drawn pair extracted), so the
sleep frees 0.239 mW.

5.12 Wake of the core
---------------------
The following failures were met on the way (integrator_wake and
integrator_windows, schematic).

- The first cut cut the tail and tops only, pulled the sink gates to VSS
  and held the outputs on cmref. At the wake the tops charged the outputs
  with the sinks still off, the held inputs rose with them through the
  10 pF capacitors, and VCMI jumped 482 mV at tt. The clamp also loaded the
  weak cmref divider, which was still 0.15 V low 20 us after power-up. The
  common-mode loop now stays on, so the sink gates keep their operating
  point, and the outputs are held from a copy of the divider at eight
  times its current. Widening cmref's own divider instead moved
  slope_error at ss, 3.0 V, -20 C with bcs capacitors from 12.0 to
  19.5 mV, even with the core kept on through the bench.
- The channels that form in the tail and tops at the wake pulled pbias up
  by 0.12 V, and with it the VCMI follower's bias. The follower has its own
  diode (pbuf).
- Cutting the sinks at their sources instead, with a switch of a twelfth
  of the width under the loop's own loads, let the tail and folding nodes
  drift up to 2.5 V at ss, 3.0 V, 85 C. The wake moved them by 1 to 2 V
  onto INA and INB, and slope_error there rose from 9.3 to 15.1 mV. The
  sinks now stay connected and only the cascode gates are cut, so the
  folding nodes sit at VSS while asleep (8.7 mV there).
- Cutting the cascode gates from ncasc discharged that 2 uA bias line to
  0 V at the wake, and VCMI swung by 380 mV. ncasc now carries 1 pF of
  cap_cmim, and the pull-down of the cascode gates is a 0.5/4 um device, so
  that the current in the one overlap of the switches stays small.
- With the core asleep, the operating point of integrator_windows failed in
  gmin and source stepping at tt and ss_cold and came from ngspice's
  transient fallback. The switched supply is tied to pbias and the tail to
  VCMI while asleep, and the operating point now converges at once.

At the wake the sinks still draw current for about 30 ns before the tail
has charged its node, so the outputs dip and VCMI moves by 185 to 214 mV.
VCMI is back within 1 mV and the output common mode within 10 mV 0.42 to
0.44 us after the enable edge at tt, ss_cold and ff_hot, 0.76 us before the
reset release. A 2 pF cap_cmim on pbias, with slower cascode-gate
switches, cut the step to 48 to 99 mV but
raised slope_error at ss, 3.0 V, 85 C to 10.6 mV, and 1 pF gave 148 to
165 mV and 9.4 mV, so neither was kept. No memory sits on VCMI at the
Level wake (24.2 us), and memory D, parked there at the Slope wake
(19.0 us), only sees its drain move for that time. At the five corner
crossings the wake settles in 0.33 to 0.56 us.

integrator_startup, from the supply ramp with the core enabled, now reads
1.32 to 2.01 us against 0.99 to 1.08 us, since ncasc charges its 1 pF from
2 uA. The wake costs simulation time: column_test at ss_cold and 9 uA took
148.6 CPU-s against 114.0 CPU-s with the core always on (single runs on
the same 8-core machine), within the 2.5 CPU-min budget with little
margin, and column_flag at tt and 10 pA 88.8 against 75.2 CPU-s.

6. Corner crossings
===================

``make crossings`` runs each block's shortest bench once at ss, 3.0 V,
85 C; ff, 3.6 V, -20 C; ff, 3.0 V, 85 C; and with passives against
transistors. Every figure is in the crossings record of the documentation.
Every block works at every crossing, and two rows are missed there. Both
are listed in signoff/pending.

6.1 Full scale at ss, 3.0 V, 85 C
---------------------------------
I_DR at 500 nA is 6.96 uA, against 8 to 12 uA. The reset current of the
readout transistor at the fixed 1.7 V of VDD - VRST is 8.06 uA there, and
13.0 uA at ff, 3.6 V, -20 C, where I_DR at 500 nA is 11.99 uA. The VLOG
replica holds the 500 nA current near 1 uA at every corner, so I_DR at full
scale follows the reset current. A VRST derived from a replica of the
readout transistor at 10 uA would hold it, within the hard-reset limit on
VRST, but moves the knee with it and is not built.

Three attempts with a fixed VRST were run in pixel_log at ss, 3.0 V, 85 C
and ff, 3.6 V, -20 C (outside CI, schematic). A readout transistor of
1.24 um gave 7.90 and 13.49 uA at 500 nA, one of 1.17 um 7.44 and
12.76 uA, and VY at VDD - 0.28 V 7.71 and 13.20 uA. The reset current
varies by 1.61 times between the two crossings and the row allows 1.44, so
every such change only moves the miss from one end to the other. A fourth
run forced VRST to VDD - 1.95 V and VDD - 1.45 V at the two crossings, as a
tracking VRST would. I_DR at 500 nA was then 8.71 and 8.66 uA, but the
photodiode ended the reset 10.8 mV from VRST (the row allows 10 mV) and
pixel_transfer put the knee at 1.57 and 0.60 nA. Section 8 builds the
replica and the changes that it needed.

6.2 Slope error with fast capacitors
------------------------------------
integrator_windows reads 15.1 mV with ss devices and bcs capacitors at
3.0 V and -20 C, against 10 mV. The bench compares V_OD with its ideal on
the nominal 10 pF. With cap_cmim about 10 % small at bcs, the ideal of the
pair at 10 and 9.7 uA becomes 33 mV, and the integrator gives 45.1 mV, so
about 12 mV is its own error. The error is towards a large slope, so a
settled log pixel, whose ideal is -30 mV at the slope decision, keeps about
18 mV against the 8 mV comparator offset. The whole column flags right at
that crossing, which ran pixels at 10 pA and 500 nA only.

The integrator's bias was varied in integrator_windows (outside CI,
schematic). More bias made the error larger, 27.7 mV at 4.5 uA of IBOTA
and 58.4 mV at 5 uA. Less bias made it smaller there but larger at ss,
3.0 V, 85 C, where the present 4 uA gives 9.3 mV: 3.6 uA gave 11.2 mV at
the bcs crossing, 3.4 uA 9.95 and 10.7 mV, and 3.2 uA 8.6 and 11.1 mV. The
bias alone therefore trades one crossing against the other, and the
design keeps 4 uA.

With the core asleep between windows (5.11), power while it is awake is
cheap, so a fourth set of attempts spent current and headroom in the core
(integrator_windows at ss, 3.0 V, -20 C with bcs capacitors and at ss,
3.0 V, 85 C, outside CI, schematic). The sleeping core itself reads 13.2
and 8.7 mV, against 15.1 and 9.3 mV always on. A tail of 85 uA (sinks at
fourteen units) gave 15.9 and 8.8 mV, tops of 21 uA 22.8 and 8.0 mV, and
sense pairs of 2/4 um 31.1 and 14.6 mV. Cutting the sinks at their
sources (5.12) gave 12.3 mV at the bcs crossing but 15.1 mV at 85 C. At the bcs crossing the output sense tails are the limit: at the top
of the swing (OUTP at 1.92 V) their source sits 0.22 V below VDD, so the
common-mode loss grows with any current that raises the sense pairs' gate
voltage. The row stays unmet there, best 13.2 mV with the present design.

6.3 Timestep failure at the IBTS input
--------------------------------------
column_flag at ff, 3.6 V, -20 C and 200 nA stopped with "timestep too
small" at node ibts, 45.93 us into the run, 33 ns after the clock edge at
which sample 2 of the judged frame ends. ibts itself was steady at 2.584 V.
The IBTS input is a 1/8 um diode at 0.3 uA fed by the bench's ideal
source, about 40 fF behind 0.7 Mohm, the weakest node of the column, and
its only linear element was the 10 Gohm shunt. ngspice cut the step to
2.5e-20 s and gave up on that node. A 10 x 10 um cap_cmim from IBTS to VDD, the source of the diode, holds the
node. The same deck with only that capacitor added ran to the end and
flagged the pixel log (schematic with the drawn pair extracted, core
always on). With the sleeping core and the capacitor, the run completes at
30 pA (linear), 200 nA and 500 nA (log). A run with the sleeping core but
without the capacitor also completed, so the failure depends on details of
the step sequence, and the capacitor stays. No tolerance of the simulator
was changed.

6.4 Comparator released on the integrator reset
-----------------------------------------------
column_flag at ff, 3.6 V, -20 C stopped with "timestep too small" at
300 pA and 2 nA, 52.63 and 47.43 us into the run (crossings run on
8e3ed8f, repeated on 7d27f3a). Both instants lie 33 ns after the clock
edge that ends a decision, the sequencer's output delay after it. On that
edge the latch fell and the integrator reset closed together, so the
comparator released while its inputs were pulled together. The photodiode
junction and VY, which ngspice named, only took the failing step. The
reset now closes one period after the latch falls, at the slope and at the
level decision. The windows, the latch and the decisions keep their
place, the reset before the Output window is one period long, and the
core stays on one period longer after Slope (1.3 uW at tt). All 30
column_flag runs at the five crossings then complete with the right flag,
and the slope V_OD at 300 pA moved by at most 0.07 mV. The split edge adds
about 2 % of time points at tt. The sequencer's testbench checks the latch
against the reset as one more guard pair, and the planted fault
sequencer_decision_edge puts the two back on one edge.

6.5 Timestep failure at VY
--------------------------
After the VRST compensation of 8.7, column_flag at ff, 3.6 V, -20 C and
200 nA stopped with "timestep too small" at node vy, 25.23 us into the
judged frame, 33 ns after the edge that ends the memories' reset slot
(crossings run on 147988e, where the other 29 runs completed with the
right flag). VY comes from the bench's 100 Ohm source with nothing on the
node but device capacitance. A capacitor of 1 pF on VY, one column's share
of a decoupled reference line, let that deck complete with the right flag
and 9.30 uA, but in the crossings run on 2f3f98a two other runs at the
same crossing stopped (300 pA at the photodiode junction 25.43 us into the
judged frame, 500 nA 20.23 us into it), and in the CI run on 48655e1
integrator_wake at ss_cold stopped 0.13 us into the supply ramp at a node
of vrstref. The capacitor was withdrawn. The stops move between nodes and
instants with changes that leave every figure within a fraction of a
millivolt, so that crossing sits at the edge of what the rig's settings
solve, most often at the photodiode junction, whose saturation current is
smallest there. The cause was not found (signoff/pending). No tolerance of
the simulator was changed.

7. Model
========

The model bench fits the column model to short block decks at the corner
of its run. The notes below come from building it, with single runs of
the model bench and its decks at tt unless said otherwise (memory pair
extracted, every other block schematic).

7.1 Photodiode leakage from gmin
--------------------------------
ngspice places its gmin of 1 pS across each of the three junction elements
of the photodiode model, so a dark PD receives about 5.1 pA (3 pA/V of
reverse bias) at every temperature. With gmin at 1e-15 S it falls to 1 fA
at tt and 13 fA at ff_hot (pixel_dc). Every transistor bench therefore
reads a 10 pA pixel as about 15 pA. The model keeps the leakage so that it
agrees with the transistors, and the datasheet states it.

7.2 Reset noise of the photodiode
---------------------------------
The photodiode model places its junction capacitance behind 5 to 120 kOhm
of series resistance, so the full-band .noise integral at PD reads 0.64 mV,
which is kT over only 10 fF. The charge frozen at the reset release spreads
over the whole PD capacitance within about a nanosecond, so the estimate
takes kT/C_PD with C_PD from the AC analysis (0.34 mV at tt).

7.3 Operating point of the integrator noise deck
------------------------------------------------
With 1 MOhm across each integrating capacitor the operating point failed
through gmin and source stepping, and the transient fallback took 10 s.
100 kOhm converges. The noise density below the 160 kHz corner that the
resistor makes is scaled back up to that of a pure integrator.

7.4 Cost of the memory transient
--------------------------------
The first memory transient, with four cycles and a separate read of S,
took 45 CPU-s at ss_cold. It now runs three 5 us cycles, reads D in the
next cycle, takes the output of S from its restore current, and steps at
20 ns. The change from 5 ns to 20 ns steps moved currents by less than
0.2 nA and V_OD by less than 0.4 mV, and the whole bench takes 31 to 56
CPU-s a corner.

7.5 The column deck in a command bench
--------------------------------------
The first model_check run stopped on an unknown subcircuit vlogref,
because the column_flag deck includes neither the header nor the netlist
that signoff adds to a deck bench. model_check now adds both after the
title line.

7.6 Readout capacitance in the noise deck
-----------------------------------------
With the select off, M2 sits in deep triode at zero drain-source voltage,
so the rule that replaces fully-on switches by their on-resistance also
replaced M2 in the PD noise deck, and its gate capacitance was lost. C_PD
is therefore taken from the AC deck, where M2 is kept.

7.7 Integrator noise
--------------------
In single-sided windows the common-mode feedback devices dominate the
output noise (the load XLDR, mirrored twelve times into the sinks, and the
sense tails). They give 9.6 of the 15.9 nA rms of the column's noise
estimate at tt. The estimate is above the 15 nA budget of the architecture
at tt and ff_hot (16.5 nA) and below it at ss_cold. No row holds the
budget, and the dynamic range is 104.1 dB at worst.

7.8 Resolution of the linearity figure
--------------------------------------
The memory and the integrator are characterised at three stored currents
(0, 5 and 10 uA), so only their curvature enters the model and a cubic
error in either would not show. The mirror and the conveyor are swept at
43 currents. The linearity figure is therefore a figure of the mirror and
conveyor shape with quadratic memory and integrator terms. A fault in the
test mirror (select with width and length swapped) raised it from
0.005 % to 71 % FS at tt. Removing both fine-switch dummies in a copy of
the memory schematic raised memory D's error at zero from 25 to 99 nA and
the restore offset from 24 to 92 nA, but moved the column's delta-reset
offset only from 1.7 to 7.5 nA and left the linearity unchanged, because
the errors of S and D cancel. That fault was not kept, and because the pair
is simulated from its extraction a schematic edit of it would not reach
the model in any case.

7.9 Offset spread of the model
------------------------------
The model takes the spreads of the pedestal, the column offset and the
comparator from Pelgrom's law with the kit's mismatch constants, applied to
M1 and M2 and to the charge of the fine switches. Its 3-sigma column offset
is 2.8 to 3.7 nA, against 29.2 nA from the 30 mismatch runs of the whole
column on transistors, so most of the transistor spread comes from
mismatch of devices that the model does not hold. Which devices they are
was not simulated. The calibration removes the offset through the
zero reading whatever its size, so the linearity figure does not depend on
it.

7.10 Memory and integrator transfers at seven currents
------------------------------------------------------
The transistor record of ``make linearity`` (doc/linearity.rst, commit
7af7061, memory pair extracted, rest schematic) leaves 0.142 % FS (tt),
0.083 % FS (ss_cold) and 0.240 % FS (ff_hot) after calibration, each
peaking at 5 uA, while the model read 0.005 to 0.017 % FS. The memory
transient now steps through seven stored currents from 0 to 10 uA (seven
5 us cycles, 36.9 us), and the memory, restore and integrator transfers are
cubic fits. At tt the memory error runs from +10.8 nA at zero to -21.2 nA
at 8.3 uA and the integrator's cubic residual from a quadratic fit is
0.13 mV, so both bows enter the model. The model bench (single runs,
``signoff sim signoff/biolinlog.toml model --corner C --samples 0``) then
reads 0.109 % FS at tt, 0.144 % FS at ss_cold and 0.081 % FS at ff_hot,
0.77, 1.74 and 0.34 times the record. The model bench takes 52 CPU-s at
tt, 75 at ss_cold and 50 at ff_hot. At ff_hot the model still misses two
thirds of the bow, and no further attempt was run. The whole column reads
memory D twice (Level and Output windows) and holds it 2.4 us, and its S
is read into INB between its write and its restore, which the memory
transient does not do; these are the candidates that remain.

A second attempt moved the read of memory D in the memory transient from
0.4 us to 2.1 us after the end of its fine phase, close to the 2.4 us hold
of the whole column, and swapped the integrator's two windows so that the
threshold window on INB comes first. It is the only change in the deck
(D is still read once, and S is not read into INB). The model bench
(single runs, ``signoff sim signoff/biolinlog.toml model --corner C
--samples 0``, on the tree of section 7.12, memory pair extracted and rest
schematic) then reads 0.367 % FS at tt, 0.334 % FS at ss_cold and 0.411 %
FS at ff_hot, against the record of f4e956a (0.147, 0.075 and 0.243 %
FS), so 2.5, 4.5 and 1.7 times the record. Every corner now reaches two
thirds of the record, and the linearity row (at most 1 % FS) stays met.
The same bench with the read 0.4 us after the fine phase read 0.105 % FS
at tt and 0.082 % FS at ff_hot. The model now overstates the record at tt
and ss_cold, so the hold alone does not account for the column's figure.
The double read of D and the read of S into INB were not modelled.

7.11 Column offset read as charge and as current
------------------------------------------------
The model's test-frame offset is -15.3 nA at tt, while column_test reads
+17.4 nA of DRO current at ITEST of 0. The memory transient, set to store
zero in both memories, gives -11.4 nA as charge over the window and
+30.4 nA as the mean current inside it, so about 32 nA of charge (16 fC)
flows at the edges of the read. The model takes the charge, which the
integrator sees, and the offset figure of column_test takes the current
inside the window. Calibration subtracts either through the zero reading.

The same deck was run under 20 fixed-seed mismatch samples at tt (outside
CI, memory pair extracted, rest schematic, each block's mismatch switched
by the kit's mm_ok instance parameter). With every block mismatched the
window current has a sigma of 8.1 nA. With the memory pair alone it is
1.7 nA, against the model's 1.2 nA from the charge of the fine switches.
The missing spread therefore lies outside the pair (the conveyor and the
integrator are in that deck), and which block carries it was not run.
The kit also varies every device's width and length by 3 nm (sigma),
which the model's Pelgrom terms do not hold. For the 12/0.4 um reset
transistor that is 0.75 % of its channel charge against 0.2 % from its
threshold, so it is the likely contributor to the pedestal spread that
the model misses, but it was not taken into the model.

7.12 Reset level and release in the model's decks
-------------------------------------------------
With VRST from vrstref and the release through rstslew in the column, the
memory transient of the model, which drove RSTG straight from its level
shifter, stopped at tt with "timestep too small" at the photodiode of its
pixel (d.xpix.xd1.d1, 0.45 us, run of the model bench on f4e956a, memory
pair extracted and rest schematic). The deck now releases RSTG through
rstslew as the column does, and runs to its end.

pixel_dc started its readout and dark sweeps and its capacitance levels at
the nominal VDD - 1.7 V, while vrstref gives 1.578 V at tt and 1.282 V at
ss_cold. The deck now reads VRST from its operating point and starts every
sweep there. The eight pixels of the capacitance analysis shared one VRST
feed through 100 Ohm, and the top pixels' M1, on at VDD - 0.8 V, raised
that feed above the lower PD levels. At ss_cold this read 302 fF at VRST
(the corrected deck reads 31 fF), and the model bench gave 88.4 dB of dynamic
range (the row asks 90 dB) and 101 % square-law error. The same deck
before the change read 288 fF there, so the fault was older. The feed is
now forced to the VRST of vrstref, and the model bench reads 107.4 dB and
5.3 % at ss_cold.

model_check now builds only the transfer (pixel, path, memory transient
and the reset transistor's operating point) and leaves out the hold,
noise and mismatch decks, which took about 35 CPU-s of the model bench's
95 to 102 CPU-s at tt. Its runs at tt took 142 and 137 CPU-s at 100 pA
and 5 nA, of which the whole column took 82 and 80 s of ngspice analysis
and the memory transient 51 and 49 s.

7.13 Model at 100 pA after the VRST compensation
------------------------------------------------
With the 13 um compensation capacitor of 8.7 the model's I_DR at tt and
100 pA rose from 0.919 to 1.016 uA, while the whole column stayed at 0.908
uA, so model_check reads 1.08 % FS there against 0.10 % FS before (CI runs
on f9a40b9 and 99be431). At 5 nA both moved by less than 0.1 nA. The
model's pixel decks take VRST from vrstref through the release, so the
slower recovery of the line enters its pedestal, but which deck moves was
not simulated. The row's limit is 3 % FS.

8. Reset level from a readout replica
====================================

VRST comes from vrstref. Ten copies of the readout transistor M2 in series,
above a select copy of a tenth of M3's width, carry IRST (1 uA) from VDD.
A weak-inversion NMOS pair compares the replica drain with VY, and an NMOS
follower with a 2 uA sink drives the line. The replica gates sense the far
end of the line. The reference draws about 4.5 uA with IRST. The notes
below come from single ``signoff sim`` runs while designing (schematic).

8.1 Reset current over the corners
----------------------------------
With the replica, I_R of a pixel reads 10.31 uA at ss, 3.0 V, 85 C and
10.83 uA at ff, 3.6 V, -20 C (pixel_log), against 8.06 and 13.0 uA at the
fixed VDD - 1.7 V. VDD - VRST is then 2.03 V and 1.53 V there. I_DR at
500 nA is 9.21 and 9.78 uA.

8.2 Reset transistor at the low VRST
------------------------------------
At ss, 3.0 V, 85 C VRST is 0.97 V, and the 1/0.4 um M1 left PD 13.2 mV
above it at 500 nA (pixel_log). A wider M1 raises the release pedestal,
which is largest at ff, 3.6 V, -20 C, where VRST is highest: 1.3 um gave
10.2 mV and 0.48 uA, 1.5 um 8.8 mV and 0.54 uA. The release edge of RSTG
is now slowed by a long transmission gate (rstslew) after the RSTG
shifter, so M1 returns its channel charge to the VRST line. With a
2/0.4 um M1 the reset error is 6.7 mV there and the pedestal at most
0.23 uA over the three corners and five crossings (pixel_pedestal). The
copies of M1 in vlogref follow its size.

8.3 Knee at ss, 3.0 V, 85 C
---------------------------
The low VRST lengthens the linear swing at the slow, hot crossing, and the
knee rose to 1.96 nA there, with 0.84 nA at ff, 3.6 V, -20 C. The PD trim
is now 1.6 x 1.6 um (about 4 fF), and the knee reads 0.69 to 1.52 nA over
the corners and crossings (pixel_transfer with one shared VRST line).

8.4 Fifteen pixels on one line
------------------------------
With one reference for the fifteen pixels of pixel_transfer, their
release charges lifted the line while M1 was still on, and every linear
output rose by about 0.2 uA at ff_hot (0.61 uA at 10 pA against a
0.27 uA pedestal in pixel_pedestal). Each pixel of pixel_transfer and
pixel_log now has its own reference, as every column has.

8.5 Loop poles
--------------
A select replica of ten M3 copies in series put about 70 fF of channel
on the replica drain. With the reservoir and compensation capacitors
halved for a faster start-up, the phase margin fell to 46 to 53 deg
(vrstref_loop). The single narrow copy brought it to 58 to 63 deg, and
the start-up after the supply ramp to 0.43 to 0.81 us at the crossings.

8.6 Recovery figure of vlogref
------------------------------
With the slowed release VLOG recovers within about 0.05 mV, and signoff
took the figure for a missing unit prefix. The vlogref bench now lists
recovery_mv as printed.

8.7 Phase margin at ff, 3.6 V, -20 C
------------------------------------
The loop had 42.0 deg at ff, 3.6 V, -20 C with bcs passives
(vrstref_loop, 500 nA), against 59.5 deg at tt. No non-dominant pole
moved down. The replica drain, where the gate charge of the ten readout
copies meets the stack's drain resistance, lags like an all-pass stage
near 8 to 10 MHz, and the follower pole on the line reservoir lies near
5.5 MHz at tt and 6.8 MHz there. The crossover rose from 1.26 to 2.37 MHz
instead, because the replica's gain rises from 0.28 to 0.40 at its lower
overdrive, the pair's gm rises 18 % in weak inversion at -20 C, and the
compensation capacitor is 10 % smaller. The capacitor is now 13 um square
in place of 11 um, at the same current. The margin is 53.9 deg there and
62.8 to 86.6 deg at the other corners and crossings, start-up at most
0.81 us, and the pedestal, knee and log step keep their rows at the three
corners and at that crossing (single runs of the block benches on
f5187ed).

8.8 First frame after power-up
------------------------------
The first pixel frame starts its integration 0.53 us after the supply
ramp, while VRST is still settling from its start-up (at tt it passes
1.85 V at 0.3 us and settles at 1.58 V near 1 us) and VLOG is about 0.1 V
short. M1 conducts through the slow release, so PD follows the moving line
and starts 55 to 76 mV below its level in later frames. At 10 pA the first
frame reads -0.22, -0.56 and 0.21 uA at tt, ss_cold and ff_hot, against
0.33, 0.26 and 0.41 uA from the second frame on (column_frames). At 500 nA
PD settles on its log level and the first frame reads as the later ones.
The flag is right in every frame. The first frame after power-up is not a
valid reading below the knee, and the datasheet says so. Delaying the
first frame until VRST has settled would cost a sequencer change for one
frame in the life of the chip, so the frame is discarded instead.


9. Cost of the whole-column runs
================================

A whole-column run is a transient of about 400 PSP devices with the
sequencer in d_cosim. The rig sets ``.options acct``, so every run prints
its transient iterations and its accepted and rejected time points, which
do not move with the speed of the machine. The counts below are from
single ``signoff sim`` runs outside CI (schematic, memory pair extracted).

9.1 Where the steps go
----------------------
Before the changes of this section, column_test at tt and ITEST 0 took
9556 accepted and 2907 rejected time points and 40631 iterations (3.3 a
time point), and the same run at 1 uA 40751 at tt, 40998 at ss_cold and
41062 at ff_hot (commit 7d27f3a). ss_cold costs the same count as tt, so
its longer CPU time is the cost of each device evaluation. In a run at 1 uA
(xtrtol 3) 6324 of 8840 accepted points lie in 89 clock periods, and 5064
of those fall 30 to 40 ns after the clock edge, that is 2 to 10 ns after
the phase lines leave the sequencer's output delay, with steps of 10 to
50 ps. About 2300 further points are idle steps at the 20 ns ceiling that
the d_cosim output delay of 30 ns allows. A pixel frame has 42 switching
instants of its phase lines, 44 with the split decision edges of 6.4
(sequencer bench, seq_instants).

9.2 Phase edges are not the lever
---------------------------------
Every switch line rose and fell in 0.5 to 0.8 ns, and LATCH in up to
1.0 ns, at tt, ss_cold and ff_hot. A column_test run at tt and 1 uA with
ideal 0.9 ns drivers in place of the 21 level shifters (for analysis only)
took 33946 iterations against 40913, 17 % fewer, and ideal phase
inverters and keeper logic in the memory pair on top cut no further. A
twice as strong output stage gave 41803, a long-channel output 44693, five
shifters with wider pull-downs and other keepers 42039 to 42853, and a
six-device shifter whose latch node is the line 40666. Loading the line
with 250 fF gave 41680 in place of 38621 (xtrtol 3), 30 fF on each latch
node 41652, and both 43373. Slower edges cost steps and faster ones save
none, because the steps of an instant follow the analog response to the
switches (the memory N node, the conveyor's Z node, the comparator's
precharge and latch, the integrator's wake), after which about ten steps
grow back to 20 ns. Halving the iterations by phase edges is out of reach
(signoff/pending).

9.3 Overlap of complementary phases
-----------------------------------
The shifter takes its output from XN through one inverter, so a falling
line waits for the keeper to charge XP and lags a rising one by 0.5 ns at
tt, 0.9 ns at ss_cold and 0.4 ns at ff_hot (75 rising and 74 falling edges
of one column_test run). Complementary phases on one clock edge then
overlap by that much, and a read window grows by it. Taken through the
shifter, the integrator_windows bench read a slope error of 10.95 mV at
ss_cold against 10 mV, and sample 10 of comparator_offset stopped with
"timestep too small" at node inp as the shifter's input began to rise. A
shifter that takes its output from XP through two inverters, with a 3 um
input PMOS and 4 um pull-downs, gives both edges the same path. With it the
slope error was 3.20, 8.69 and 3.85 mV at tt, ss_cold and ff_hot, the 30
comparator samples completed (3-sigma -5.02 to 4.92 mV), and the memory
error read 3.9 to 36.5 nA over the five corners of the memory pair. It
cost 8 to 9 % more iterations a whole-column run, and in the crossings run
on 2aa1e01 column_flag at ff, 3.6 V, -20 C stopped with "timestep too
small" at 300 pA (photodiode junction, 27.33 us, the reset that follows the
level decision of frame 1) and at 2 nA (22.13 us, the fall of the slope
latch of frame 1), where all 30 runs had completed with the former
shifter. It was withdrawn for lack of time to mend those stops, so the
integrator_windows and comparator_offset benches keep their own phase
sources, and the slope error through the column's shifter stays a listed
miss (signoff/pending).

9.4 Memory benches through the shifter
--------------------------------------
srmem_error and srmem_pattern drove their phases from PWL sources at VDD
through 200 Ohm with 5 ns ramps, which the column never sees. They now
take each phase from a PWL source at VDIG through 1 kOhm into the column's
shifter and 50 fF of wire, as the rig does. Memory error then reads 2.7 to
16.9 nA over the five corners (21.1 to 25.9 nA before at ss_cold and
sf_hot). Part of that drop is the read window that the overlap of 9.3
lengthens, which hides 10 to 18 nA of the memory's own negative error.
The integrator_wake and pixel_pedestal benches already took their phases
through the shifter. model/memory_tran.spice, the model's memory deck,
still drives its phases through 200 Ohm and 5 ns ramps.

9.5 Truncation tolerance
------------------------
The rig's truncation tolerance may rise only when every whole-column run
(the sign-off's, model_check's two and the column_flag runs of the
crossings) completes one step above the chosen value (``make
tolerance-gate``, doc/tolerance_gate.rst). At xtrtol 3 every one of the 89
runs completed on commit a3ecd81 (the split decision edges in place;
doc/tolerance_gate.rst names 5237f28, which adds only design notes to it,
because the first version of the script took the commit at the end of the
run), and the counts fell by 5 to 7 % against xtrtol 2. The whole-column
decks, cells and sequencer of the final column are those of a3ecd81. With
the matched shifter of 9.3 three of the 30 crossing runs stopped at
xtrtol 3 (commit 2aa1e01). Completion does not follow the tolerance step by
step: column_flag at ff, 3.6 V, -20 C and 200 nA completed at xtrtol 3 on
a3ecd81 and stopped at the rig's 2 on 147988e, whose whole-column decks are
the same (6.5). At xtrtol 4 on a3ecd81 mismatch sample
9 of column_test at tt stopped with "timestep too small" at the photodiode
junction 50.03 us into the run, among the first 36 runs of the gate (the
rest were not run). The rig keeps xtrtol 2.

9.6 Figures that edges set, before and after
--------------------------------------------
The following table gives the figures that the phase edges set, from the
CI run on f9a40b9 (before) and the recorded CI run on 99be431 (after),
schematic with the memory pair extracted. The memory figures moved because
their benches now take the phases through the column's shifter (9.4); the
others moved by the split decision edges of 6.4 alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - Memory error (srmem_error), nA
     - tt, ss_cold, ff_hot, sf_hot, fs_cold
     - 4.74, 21.08, 9.20, 25.90, 20.23
     - 5.04, 2.75, 6.68, 16.89, 11.32
   * - Memory pattern (srmem_pattern), nA
     - tt, ss_cold, ff_hot
     - 20.79, 25.08, 22.87
     - 9.17, 6.38, 11.15
   * - Column offset, 3-sigma band of 30 samples, nA
     - tt
     - 9.55 to 23.48
     - 9.59 to 23.46
   * - Check offset, 3-sigma band of 30 samples, nA
     - tt
     - 8.63 to 22.41
     - 8.61 to 22.39
   * - Pedestal, uA
     - tt, ss_cold, ff_hot
     - 0.203, 0.138, 0.274
     - 0.203, 0.138, 0.273
   * - Slope error (integrator_windows), mV
     - tt, ss_cold, ff_hot
     - 2.78, 7.73, 3.76
     - 2.78, 7.73, 3.76
   * - Crossing margin at the weakest linear pixel, mV
     - tt, ss_cold, ff_hot
     - 78.02, 76.26, 80.68
     - 77.98, 76.27, 80.65
   * - Integrator wake, us
     - tt, ss_cold, ff_hot
     - 0.419, 0.444, 0.430
     - 0.419, 0.444, 0.430
