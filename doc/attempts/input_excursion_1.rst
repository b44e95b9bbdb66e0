..
   ----------------------------------------------------------------------
   input_excursion_1.rst  First attempt at the input excursion row
   ----------------------------------------------------------------------

Input excursion, attempt 1: first cut
=====================================

Design: commit 8567f0a. Folded-cascode integrator with a 120/0.5 um PMOS
input pair (12 fingers) on a tail of 72/2 um, output common-mode sensing
only, VCMI from a flipped-voltage follower.

Run: integrator bench and column_flag with ``signoff sim`` at tt, schematic,
made while designing and not repeated in CI.

Figure: 81 mV of INA or INB from VCMI inside the windows (row: 20 mV). Over
the whole readout, outside the windows as well, 80 to 146 mV.

Cause: the driven side needs about 2I/gm of differential input to deliver a
10 uA window current, and the first-cut pair had a quarter of the width and
about half the tail current of the design as signed off.
