integrator_startup: integrator output common mode after the supply ramp
*----------------------------------------------------------------------
* integrator_startup.spice  Integrator start-up from a supply ramp
*----------------------------------------------------------------------
.include ../cells/integrator.spice
.include ../cells/comparator.spice

*---------------------------------------------------------------- settings
.param vdd     = 3.3
.param tstart  = 1u
.param tramp   = 2u
.param tend    = {tstart+tramp}
.param tstop   = {tend+20u}
.csparam tend  = {tend}

*---------------------------------------------------------------- supply ramp and bias
VDD    vdd      0      pwl(0 0 {tstart} 0 {tend} {vdd})
IBOTA  vdd      ibota  4u
RBOTA  vdd      ibota  100meg
IBTS   ibts     0      0.3u
RBTS   ibts     0      100meg
IBTL   ibtl     0      2u
RBTL   ibtl     0      100meg

* reset follows the supply, the other phases stay low
RRST   vdd      rst    100
CRST   rst      0      50f
VLOW   lowsrc   0      0
RLOW   lowsrc   low    100
CLOW   low      0      200f

*---------------------------------------------------------------- memory outputs on the inputs
CMA    ina      0      300f
RMA    ina      vcmi   2meg
CMB    inb      0      300f
RMB    inb      vcmi   2meg

*---------------------------------------------------------------- integrator and load
XINT   vdd 0 ina inb outp outn vcmi ibota ibts ibtl rst low low low low  integrator
XCMP   vdd 0 outp outn low flag  comparator
CFLAG  flag     0      10f
CWP    outp     0      50f
CWN    outn     0      50f

*---------------------------------------------------------------- measurement
.tran 10n {tstop}
.control
save v(outp) v(outn) v(xint.xcore.cmref)
run
let offset = abs((v(outp) + v(outn))/2 - v(xint.xcore.cmref))
let late = time gt tend
let outside = (offset gt 0.05) * late
let last = vecmax(outside * time)
let settle_us = 1e6 * (last - tend) * (last gt tend) + 0
let common_mode = (v(outp)[length(time) - 1] + v(outn)[length(time) - 1])/2
echo "settle_us = $&settle_us"
echo "output_cm_v = $&common_mode"
.endc
.end
