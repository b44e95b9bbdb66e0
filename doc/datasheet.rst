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
     - Reset level of the photodiode, VDD - 1.7 V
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
     - Integrator outputs (V_OD = OUTP - OUTN, 0.1 V/uA)
   * - FLAG
     - output
     - Comparator decision at VDIG levels, to the sequencer
   * - P_*
     - input
     - Nineteen phase lines from the sequencer at VDIG levels

The following table gives the references and bias currents that the
benches supply. Every reference is fed through 100 Ohm and ramps up with
VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 20 50

   * - Name
     - Value
     - Sets
   * - VRST
     - VDD - 1.7 V
     - Hard reset of PD, with M1 overdrive of at least 0.25 V at ss, -20 C,
       3.0 V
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
     - 20.1 to 21.6
     - D into INA, then S and IBTS into INB. SLOPE is latched at 21.5
   * - Reset
     - 20.2 to 25.3
     - RSTG at 0. SEL on from 22.9. D stores Z less the output of S,
       I_R - I_S2
   * - Level
     - 25.3 to 26.8
     - D into INA, then IBTL into INB. LEVEL is latched at 26.7
   * - Output
     - 26.9 to 28.1
     - D into INA. V_OD and the DRO current give I_DR

Every integrating window lasts 0.5 us and starts with a one-period
integrator reset and a one-period gap. One input takes a current while the
other is held at VCMI, so V_OD is 0.1 V/uA. Phases that share a node never
overlap and are one period apart.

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
