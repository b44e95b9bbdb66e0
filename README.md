# biolinlog

biolinlog is the current-mode column readout of a wide-dynamic-range
linear-logarithmic image sensor on IHP SG13G2, built from sg13_hv devices for
a 3.0 to 3.6 V supply over -20 to 85 C. It reads pixel photocurrents from
10 pA to 500 nA with delta-reset offset removal, delivers the delta-reset
current at a 10 uA full scale, and flags every pixel as linear or
logarithmic. A test mirror replaces the pixel in test mode, so every column
can be calibrated with known currents.

```
 bench references: VRST VY (follow VDD), VLOG (replica)  bias currents: IBCCI IBJ IBOTA IBTS IBTL
 pixel (3 PMOS) ---SELB--+                                         +--> DRO (delta-reset current)
                         +== bus ==[ CCI ]== Z ==[ memory pair S, D ]==+--> INA/INB --[ integrator ]==[ comparator ]--> FLAG
 ITEST --[1:1 mirror]-TSELB                 (coarse/fine S2I, parked on VCMI)      (cap_cmim, CMFB, VCMI buffer)
 CLK --> [ sequencer, SystemVerilog ] --> [ level shifters ] --> every phase;   FLAG --> sequencer --> MODE
```

A first-generation current conveyor holds the column bus at VY and copies
the bus current to Z. Two two-step (coarse PMOS, fine NMOS) switched-current
memories store the signal and the reset less the signal, so memory D holds
the delta-reset current. A folded-cascode fully differential integrator on
cap_cmim integrates memory outputs and threshold currents in single-sided
windows, and a dynamic latched comparator makes the slope and level
decisions from which the sequencer sets the mode flag. The integrator's OTA
core sleeps while the integrator is held in reset and wakes 1.2 us before
each window, so it is on for 6.8 us of every 25.3 us frame.

## Results

The table gives the main figures of the column. They come from one run of
`.ci/run` in a clean clone of commit 99be431 (`signoff run` on
`signoff/biolinlog.toml`, corners tt, ss_cold and ff_hot, and on
`signoff/srmem_pair.toml`, which adds sf_hot and fs_cold). The memory pair is
drawn, and every row that simulates it uses its capacitance extraction
(marked extracted). Every other block is simulated from its schematic. The
whole-column figures come from transient runs of the complete column with
the SystemVerilog sequencer in d_cosim, VRST from the vrstref replica and
the integrator's core asleep outside its windows. The model rows come from
the Python model, fitted in the same run to block simulations at each
corner, and its noise is an estimate from .noise. The datasheet
(`doc/datasheet.rst`) gives every figure with its conditions.

| Figure | Limit | Worst figure (where) | View | State |
|---|---|---|---|---|
| Mode flag at 10 pA, 100 pA, 5 nA, 500 nA | correct | correct at every corner | extracted pair | met |
| Power per column at tt, vrstref and vlogref counted | at most 0.7 mW, project row 0.63 mW | 0.386 mW (10 pA) | extracted pair | met |
| Delta-reset output at 500 nA, DRO current | 8 to 12 uA | 9.31 uA (ss_cold), 9.42 uA at tt | extracted pair | met |
| Test-mode readout error on the DRO current, ITEST 1 and 9 uA | at most 5 % FS | 0.20 % FS (ss_cold, 9 uA) | extracted pair | met |
| Column offset on the DRO current, test frame at ITEST 0, mean and 3-sigma of 30 samples at tt | within 200 nA | 23.5 nA | extracted pair | met |
| Memory-S check frame at 10 uA on the DRO current, 30 samples at tt | within 200 nA | 22.4 nA | extracted pair | met |
| Memory error at 10 uA, 1 us phases, phases through the column's level shifter | at most 100 nA | 16.9 nA (sf_hot) | extracted | met |
| Memory pattern of five currents, same drive | at most 100 nA | 11.1 nA (ff_hot) | extracted | met |
| Drawn memory pair: DRC, LVS | clean, match | 0 errors, match | layout | met |
| Photodiode against VRST at the end of reset | at most 10 mV | 3.3 mV (ss_cold, 500 nA) | extracted pair | met |
| VRST reference loop phase margin | at least 45 deg | 66.5 deg (ss_cold) | schematic | met |
| VRST line 1 us after a reset release | within 10 mV | 0.022 mV | schematic | met |
| VRST start-up after the supply ramp | at most 10 us | 0.72 us (ss_cold) | schematic | met |
| Column-bus voltage from VY, 0 to 10 uA | at most 30 mV | 3.3 mV (ff_hot) | schematic | met |
| CCI overshoot for a 10 % bus step | at most 20 % | 10.1 % (ff_hot, 1 uA) | schematic | met |
| CCI start-up after the supply ramp | at most 10 us | 4.1 us (ff_hot, no bus current) | schematic | met |
| Conveyor gain spread, 3 sigma of 30 samples at tt (stretch) | within 5 % | -4.10 to +3.35 % | schematic | met |
| Integrator differential phase margin, free and both hold states | at least 55 deg | 70.4 deg (ss_cold) | schematic | met |
| Integrator common-mode phase margin, same states | at least 45 deg | 70.3 deg (ff_hot) | schematic | met |
| Integrator start-up | at most 10 us | 2.02 us (ss_cold) | schematic | met |
| Integrator core wake-up before the window | at most 1.2 us | 0.44 us (ss_cold) | schematic | met |
| Slope comparison error of the integrator | at most 10 mV | 7.7 mV (ss_cold) | schematic | met |
| Comparator offset, 3-sigma of 30 samples at tt | within 8 mV | 7.24 mV | schematic | met |
| Smallest decade step of the log range | at least 0.2 uA | 0.92 uA (ss_cold) | schematic | met |
| Linear-log knee | 0.5 to 2 nA | 0.96 to 1.23 nA | schematic | met |
| Reset-release pedestal (dark I_DR) | at most 0.5 uA | 0.27 uA (ff_hot), 3-sigma band 0.17 to 0.24 uA at tt | schematic | met |
| Weakest linear pixel (I_DR at IBTL) flagged linear, slope margin | correct, at least 54 mV | correct, 76.3 mV (ss_cold, 450 pA) | extracted pair | met |
| Production flag test and memory-S check flag | correct | correct at every corner | extracted pair | met |
| Test-mirror gain error, and its 3-sigma spread at tt | within 1 % | 0.006 %, spread 0.84 % | schematic | met |
| Linearity after calibration, ITEST 0 to 10 uA | at most 1 % FS | 0.41 % FS (ff_hot) | model | met |
| Model against transistors on I_DR at tt, 100 pA and 5 nA | at most 3 % FS | 1.08 % FS (100 pA) | model and extracted pair | met |
| Intrascene dynamic range (stretch) | at least 90 dB | 104.8 dB (ff_hot) | model, noise estimate | met |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL (Icarus) | met |
| Sequencer routing violations, setup and hold slack at slow and fast with 5 % derate | 0, at least 0 ns | 0, 49.5 ns, 0.13 ns | routed (OpenROAD) | met |
| Integrator inputs from VCMI inside the windows | at most 20 mV | 47.0 mV (ff_hot, 10 pA) | extracted pair | missed, out of reach |

The transistor linearity record (`make linearity`, doc/linearity.rst) gives
0.147, 0.075 and 0.243 % FS after calibration at tt, ss_cold and ff_hot, and
the model's figure above is 1.7 to 4.5 times that, so the model overstates
the error. Every open item and its reason is in `signoff/pending`, which CI
prints, among them the misses at the corner crossings (`make crossings`,
recorded in `doc/crossings.rst`), the model's spreads, and the CPU time of
CI, which was not cut by the third that was aimed at. The whole-column runs
take as many solver iterations as before (2 % more, `doc/cpu_time.rst`
section 3), because the steps of a switching instant follow the analog
response of the blocks and not the phase edges (design notes 9). Five
planted faults (two in circuits, three in the sequencer) are caught. The CI
run took 22.9 min of wall time and 128.9 CPU-min in all on an 8-core
machine, against 24.4 min and 154.2 CPU-min for the column before this
work on the same machine (`doc/cpu_time.rst`).

The integrator reset closes one period after each decision latch falls,
and the VRST loop keeps 53.9 deg at ff, 3.6 V, -20 C (`doc/crossings.rst`).
The first pixel frame after power-up is not a valid reading below the
knee; every later frame and the first frame after a change of mode are
(datasheet section 3.4, `make frames`). The truncation tolerance of the
whole-column runs stays at 2, because a run stopped one step above 3
(`doc/tolerance_gate.rst`, design notes 9.5).

## Use

Tools that the project needs and that are not installed by its own files:
`signoff` (the project's sign-off command; only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is
on the list in `signoff/pending`), ngspice 45 with Verilator support
(`vlnggen`), Verilator, Icarus Verilog 13 (`iverilog`, `vvp`) for the
sequencer's testbench, OpenROAD, OpenSTA, Yosys and KLayout with
OpenROAD-flow-scripts under `$FLOW_HOME` for the sequencer's flow, KLayout's
Python module under `$PYTHON_EXE`, Magic and Netgen (which signoff runs for
DRC, LVS and extraction), and the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages are listed in
`requirements.txt`.

Main job, a whole-column pixel frame at tt for 10 pA, 100 pA, 5 nA and
500 nA. It builds the sequencer and the drawn memory pair first, prints a
line for each light level as its run finishes (flag, I_DR, power), and
exits non-zero only if a run did not complete:

    make column

`make seq-sim` runs the sequencer's self-checking testbench and reset test
in Icarus, and `make flow` takes the sequencer through the stock
OpenROAD-flow-scripts flow for ihp-sg13g2 and rewrites `flow/results.txt`.
The column model runs as the sign-off bench `model` (`signoff sim
signoff/biolinlog.toml model --corner tt`), and one column's readings at
ITEST of 0, 1 and 9 uA turn into its lookup table with
`python3 model/calibrate.py READINGS TABLE` (formats in the script's
docstring and in the datasheet).
The drawn memory pair is written to `build/gds/srmem_pair.gds` by
`make layout`. Four longer sweeps run outside CI: `make crossings` runs each
block's shortest bench, and column_flag at six light levels, at the corner
crossings and rewrites `doc/crossings.rst`, and `make linearity` runs
column_test at nine ITEST levels at three corners, calibrates them and
rewrites `doc/linearity.rst`. `make tolerance-gate` runs every
whole-column run of the sign-off, model_check's two and the column_flag
runs of the crossings one truncation tolerance step above the rig's and
rewrites `doc/tolerance_gate.rst`, and `make frames` runs the first three
frames after power-up and after each change of mode (`records/frames.toml`).

Tests (builds the sequencer from source and runs the project's own tests):

    make test

The whole sign-off, as CI runs it, is `make signoff` (both configurations,
`signoff/biolinlog.toml` for the column and `signoff/srmem_pair.toml` for
the drawn pair), and `.ci/run` does everything from a clean clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block, and the column top |
| layout | KLayout script of the drawn memory pair and its picture |
| crossings | Configuration of the corner crossings |
| records | Configuration of the first-frames record |
| rtl | Sequencer and its d_cosim wrapper |
| flow | Script, settings and recorded results of the sequencer's OpenROAD flow |
| model | Python model of the column, its block decks, the calibration and the model benches |
| benches | ngspice testbenches and their measurement scripts |
| signoff | Sign-off configuration, locked limits and the open items |
| scripts | Scripts that write the documentation's tables and plots |
| tests | Tests of the project's own measurement code, with their inputs |
| doc | Datasheet and its plots, design review table, design notes, crossings and CPU time records, layout picture |
