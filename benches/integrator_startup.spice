integrator_startup: integrator output common mode after the supply ramp
*----------------------------------------------------------------------
* integrator_startup.spice  Integrator start-up from a supply ramp
*----------------------------------------------------------------------
.include ../cells/integrator.spice
.include ../cells/comparator.spice

*---------------------------------------------------------------- settings
.param tend    = 250n
.param tstop   = {tend+20u}
.csparam tend  = {tend}
.csparam tstop = {tstop}

*---------------------------------------------------------------- supply ramp and bias
* Supply and bias ramp from 50 to 250 ns with the shared references.
VDD    vdd      0      pwl(0 0 50n 0 {tend} {vdd})
.include references.spice
IBOTA  vdd      ibota  pwl(0 0 50n 0 {tend} 4u)
RBOTA  ibota    0      100meg

* reset and the core enable follow the supply, the other phases stay low
RRESET vdd      rst    100
CRESET rst      0      50f
VLOW   lowsrc   0      0
RLOW   lowsrc   low    100
CLOW   low      0      200f

*---------------------------------------------------------------- memory outputs on the inputs
CMA    ina      0      300f
RMA    ina      vcmi   2meg
CMB    inb      0      300f
RMB    inb      vcmi   2meg

* memory parked on VCMI, its coarse device holding 10 uA
IPREF  pref     0      pwl(0 0 50n 0 {tend} 10u)
XPR1   pref     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPR2   pref     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPR3   pref     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPR4   pref     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO1   vcmi     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO2   vcmi     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO3   vcmi     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO4   vcmi     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CPARK  vcmi     0      300f

*---------------------------------------------------------------- integrator and load
XINT   vdd 0 ina inb outp outn vcmi ibota ibts ibtl rst low low low low rst  integrator
XCMP   vdd 0 outp outn low flag  comparator
CFLAG  flag     0      10f
CWP    outp     0      50f
CWN    outn     0      50f

*---------------------------------------------------------------- measurement
* A common mode still off its target at the end, or a run that stopped
* early, prints no settling time, so the row fails.
.tran 10n {tstop}
.control
save v(outp) v(outn) v(xint.xcore.cmref) v(vcmi)
run
let offset = abs((v(outp) + v(outn))/2 - v(xint.xcore.cmref))
let late = time gt tend
let outside = (offset gt 0.05) * late
let last = vecmax(outside * time)
let final = length(time) - 1
let common_mode = (v(outp)[final] + v(outn)[final])/2
let vcmi_v = v(vcmi)[final]
echo "output_cm_v = $&common_mode"
echo "vcmi_v = $&vcmi_v"
if time[final] lt tstop - 1n
  echo "error: the run stopped before its end"
else
  if outside[final] gt 0
    echo "error: the output common mode is off its target at the end of the run"
  else
    let settle_us = 1e6 * (last - tend) * (last gt tend) + 0
    echo "settle_us = $&settle_us"
  end
end
.endc
.end
