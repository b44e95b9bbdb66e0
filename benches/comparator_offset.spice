comparator_offset: comparator input offset from a slow differential ramp
*----------------------------------------------------------------------
* comparator_offset.spice  Comparator offset on a slow input ramp
*----------------------------------------------------------------------
.include ../cells/comparator.spice

*---------------------------------------------------------------- settings
.param vdd     = 3.3
.param vcm     = {0.43*vdd}
.param span    = 25m
.param tramp   = 10u
.param period  = 100n

*---------------------------------------------------------------- supply and stimulus
VDD    vdd      0      {vdd}
* INP - INN ramps from -span to +span around the integrator output common mode
VINP   srcp     0      pwl(0 {vcm-span/2} 1u {vcm-span/2} {1u+tramp} {vcm+span/2})
VINN   srcn     0      pwl(0 {vcm+span/2} 1u {vcm+span/2} {1u+tramp} {vcm-span/2})
VLAT   srclat   0      pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})

* integrator output impedance and load cap, phase line
RINP   srcp     inp    2k
RINN   srcn     inn    2k
CINP   inp      0      1p
CINN   inn      0      1p
RLAT   srclat   latch  100
CLAT   latch    0      50f

*---------------------------------------------------------------- device under test
XCMP   vdd 0 inp inn latch flag  comparator
CFLAG  flag     0      10f

*---------------------------------------------------------------- measurement
* Steps of up to 5 ns between the latch edges. At 0.5 ns the offsets of six
* samples agreed within 0.1 uV and each run took 40 % longer.
.tran 0.5n 11u 0 5n
.meas tran offset_mv find par('1000*(v(srcp)-v(srcn))') when v(flag)={vdd/2} rise=1 td=0.5u
.end
