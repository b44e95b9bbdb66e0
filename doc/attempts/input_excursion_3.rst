..
   ----------------------------------------------------------------------
   input_excursion_3.rst  Third attempt at the input excursion row
   ----------------------------------------------------------------------

Input excursion, attempt 3: centred sense pairs, wide pair near weak inversion
==============================================================================

Design: commit ef6b700, the integrator as signed off. 480/0.5 um input pair
(48 fingers) on a 68 uA tail (128/2 um), common-mode sense pairs held at
their centre by twelve sink fingers against one load finger.

Run: column_flag at 10 pA, 100 pA, 5 nA and 500 nA at tt, ss_cold and
ff_hot, in the run of .ci/run on commit 099197c (memory pair extracted,
rest schematic).

Figure: 36.6 mV best (ss_cold, 500 nA), 43.9 mV worst (ff_hot, 10 pA)
(row: 20 mV).

Analysis: a single-stage pair takes 2I/gm of input to deliver a 10 uA
window, 28 mV at the 0.72 mS of each input device on this tail at tt and
19 mV even for an ideal pair in weak inversion, before the held side, its
switch and VCMI add 5 to 10 mV. 20 mV needs about 2.5 times the tail,
0.35 mW more, which the power row does not allow. The row is out of reach
with a single-stage integrator.
