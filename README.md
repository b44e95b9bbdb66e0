# biolinlog

biolinlog is the current-mode column readout of a wide-dynamic-range
linear-logarithmic image sensor on IHP SG13G2, built from sg13_hv devices for
a 3.0 to 3.6 V supply over -20 to 85 C. It reads pixel photocurrents from
10 pA to 500 nA with delta-reset offset removal, delivers the delta-reset
current at a 10 uA full scale, and flags every pixel as linear or
logarithmic. A test mirror replaces the pixel in test mode, so every column
can be calibrated with known currents.

```
 bench references: VRST VLOG VY (follow VDD)        bias currents: IBCCI IBJ IBOTA IBTS IBTL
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
decisions from which the sequencer sets the mode flag.

## Results

The table gives the main figures of the first cut. Every figure is from the
schematic (transistors), none from a layout or the model, and all were made
by one run of `.ci/run` in a clean clone of commit 7f43f8a (`signoff run
signoff/biolinlog.toml`, corners tt, ss_cold and ff_hot). The whole-column
figures come from transient runs of the complete column with the
SystemVerilog sequencer in d_cosim.

| Figure | Limit | Worst figure (where) | State |
|---|---|---|---|
| Mode flag at 10 pA, 100 pA, 5 nA, 500 nA | correct | correct at every corner | met |
| Power per column at tt | at most 0.7 mW | 0.690 mW (10 pA) | met |
| Delta-reset output at 500 nA, tt | 8 to 12 uA | 9.43 uA | met |
| Test-mode readout error, ITEST 1 and 9 uA | at most 5 % FS | 0.10 % FS (ss_cold, 9 uA) | met |
| Column offset, 3-sigma of 30 samples at tt | within 200 nA | 20.5 nA | met (memory not yet extracted) |
| Memory error at 10 uA, 1 us phases | at most 100 nA | 15.2 nA (ff_hot) | met (memory not yet extracted) |
| Memory pattern of five currents | at most 100 nA | 23.6 nA (ff_hot) | met |
| Column-bus voltage from VY, 0 to 10 uA | at most 30 mV | 3.8 mV (ff_hot) | met |
| CCI overshoot for a 10 % bus step | at most 20 % | 10.1 % (ff_hot, 1 uA) | met |
| Integrator differential phase margin | at least 55 deg | 75.2 deg (ss_cold) | met |
| Integrator common-mode phase margin | at least 45 deg | 76.9 deg (ff_hot) | met |
| Integrator start-up | at most 10 us | 0.39 us (ss_cold) | met |
| Photodiode against VRST after reset | at most 10 mV | 9.38 mV (ss_cold, 500 nA) | met |
| Mode flag at 400 pA (linear) | correct | correct at every corner | met |
| Production flag test, ITEST 1 and 9 uA | correct | correct at every corner | met |
| Pixel frame then test frame: flag, readout | correct, 5 % FS | correct, 0.09 % FS (ff_hot) | met |
| Comparator offset, 3-sigma of 30 samples at tt | within 8 mV | 7.24 mV | met |
| Integrator inputs from VCMI inside the windows | at most 20 mV | 46.0 mV (ss_cold, 10 pA) | missed, open |
| Slope comparison error of the integrator | at most 10 mV | 29.9 mV (ss_cold) | missed, open |
| Smallest decade step of the log range | at least 0.2 uA | -0.02 uA (ss_cold) | missed, open |
| Linearity after calibration, model agreement, dynamic range | 1 % FS, 3 % FS, 90 dB | | model not built |
| Sequencer bench, reset test, routing and slack | | | not built |

Every open item and its reason is in `signoff/pending`. The memory pair is
not drawn yet, so the rows that the specification judges on its extracted
layout are shown on the schematic.

## Use

Tools that the project needs and that are not installed by its own files:
`signoff` (the project's sign-off command; only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is
on the list in `signoff/pending`), ngspice 45 with Verilator support
(`vlnggen`), Verilator, and the IHP SG13G2 PDK under `$PDK_ROOT`. Python
packages are listed in `requirements.txt`.

Main job, a whole-column pixel frame at tt that prints the mode flag and
the delta-reset output for 10 pA, 100 pA, 5 nA and 500 nA:

    make column

Tests (builds the sequencer from source and runs the project's own tests):

    make test

The whole sign-off, as CI runs it, is `make signoff`, and `.ci/run` does
everything from a clean clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block, and the column top |
| rtl | Sequencer and its d_cosim wrapper |
| benches | ngspice testbenches and their measurement scripts |
| signoff | Sign-off configuration, locked limits and the open items |
| scripts | Helpers for the documentation |
| tests | Tests of the project's own measurement code, with their inputs |
| doc | Design review table, design notes and CPU time record |
