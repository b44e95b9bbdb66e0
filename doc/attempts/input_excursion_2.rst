..
   ----------------------------------------------------------------------
   input_excursion_2.rst  Second attempt at the input excursion row
   ----------------------------------------------------------------------

Input excursion, attempt 2: doubled tail, input common-mode sensing
===================================================================

Design: commit 608f268. Tail doubled to 144/2 um (36 fingers), input pair
240/0.5 um (24 fingers), and a common-mode loop that holds the output common
mode minus the input common mode, so a single-sided window leaves its
excursion on both outputs alike.

Run: integrator bench and column_flag with ``signoff sim`` at tt, schematic,
made while designing and not repeated in CI.

Figure: 44 to 53 mV in the integrator bench, 37 to 43 mV inside the windows
of column_flag at tt (row: 20 mV).

Cause: the input pair's gm grew with the square root of its current, and
the held side, its switch and VCMI still add 5 to 10 mV.
