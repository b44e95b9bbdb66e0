integrator_loop: differential and common-mode loop gain of the integrator by Tian's method
*----------------------------------------------------------------------
* integrator_loop.spice  Integrator loop gains by Tian's method
*----------------------------------------------------------------------
.include ../cells/integrator.spice
.include ../cells/comparator.spice

*---------------------------------------------------------------- settings
.param vdd     = 3.3

*---------------------------------------------------------------- supply and bias
VDD    vdd      0      {vdd}
IBOTA  vdd      ibota  4u
RBOTA  vdd      ibota  100meg
IBTS   ibts     0      0.3u
RBTS   ibts     0      100meg
IBTL   ibtl     0      2u
RBTL   ibtl     0      100meg

* every phase low, both inputs free
VPH    phsrc    0      0
RPH    phsrc    phase  100
CPH    phase    0      250f

*---------------------------------------------------------------- memory outputs on the inputs
* parked memory output: a few hundred fF and about 0.5 uA/V of output conductance
CMA    ina      0      300f
RMA    ina      vcmi   2meg
CMB    inb      0      300f
RMB    inb      vcmi   2meg

*---------------------------------------------------------------- integrator with probes
* Each output is broken between the OTA drains and its load. The voltage
* probe has + on the load side, the current probe feeds the drain side.
XINT   vdd 0 ina inb outp outn drp drn vcmi ibota ibts ibtl
+      phase phase phase phase phase  integrator_core
VTP    outp     drp    dc 0 ac 1
VTN    outn     drn    dc 0 ac 1
ITP    0        drp    dc 0 ac 0
ITN    0        drn    dc 0 ac 0

*---------------------------------------------------------------- load
XCMP   vdd 0 outp outn phase flag  comparator
CFLAG  flag     0      10f
CWP    outp     0      50f
CWN    outn     0      50f

*---------------------------------------------------------------- analysis
.control
save v(drp) v(drn) i(vtp) i(vtn)
set wr_singlescale
set wr_vecnames
option numdgt=9

* differential: probes in opposite polarity
alter @vtn[acphase] = 180
ac dec 40 1k 10g
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
ac dec 40 1k 10g

* common mode: probes in the same polarity
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 0
ac dec 40 1k 10g
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 0
ac dec 40 1k 10g

let dm_v1 = (ac1.v(drp) - ac1.v(drn))/2
let dm_i1 = (ac1.i(vtp) - ac1.i(vtn))/2
let dm_v2 = (ac2.v(drp) - ac2.v(drn))/2
let dm_i2 = (ac2.i(vtp) - ac2.i(vtn))/2
let cm_v1 = (ac3.v(drp) + ac3.v(drn))/2
let cm_i1 = (ac3.i(vtp) + ac3.i(vtn))/2
let cm_v2 = (ac4.v(drp) + ac4.v(drn))/2
let cm_i2 = (ac4.i(vtp) + ac4.i(vtn))/2
wrdata tian.txt dm_v1 dm_i1 dm_v2 dm_i2 cm_v1 cm_i1 cm_v2 cm_i2
.endc
.end
