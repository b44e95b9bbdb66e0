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
schematic (transistors), none from a layout or the model. They were made by
the sign-off run named below the table.

RESULTS_TABLE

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
