integrator_wake: output common mode and VCMI after the OTA core wakes from sleep
*----------------------------------------------------------------------
* integrator_wake.spice  Integrator core waking ahead of a window
*----------------------------------------------------------------------
.include ../cells/integrator.spice
.include ../cells/comparator.spice
.include ../cells/lvshift.spice

*---------------------------------------------------------------- settings
* The core sleeps from power-up for longer than its longest sleep in a
* frame (16.2 us) and wakes 1.2 us before the reset release of a window.
.param tend    = 250n
.param twake   = 20u
.param lead    = 1.2u
.param tstop   = {twake + lead + 2u}
.csparam tend  = {tend}
.csparam twake = {twake}
.csparam lead  = {lead}
.csparam tstop = {tstop}

*---------------------------------------------------------------- supplies and bias
VDD    vdd      0      pwl(0 0 50n 0 {tend} {vdd})
VDIG   vdig     0      pwl(0 0 50n 0 {tend} {vdig})
.include references.spice
IBOTA  vdd      ibota  pwl(0 0 50n 0 {tend} 4u)
RBOTA  ibota    0      100meg

*---------------------------------------------------------------- phases
* Reset and both holds follow the supply, as in the sleep between
* windows. The enable comes from the sequencer at VDIG through its
* level shifter and wire load.
RRESET vdd      rst    100
CRESET rst      0      50f
RHOLD  vdd      hold   100
CHOLD  hold     0      100f
VLOW   lowsrc   0      0
RLOW   lowsrc   low    100
CLOW   low      0      150f
VONQ   onq      0      pwl(0 0 {twake} 0 {twake + 5n} {vdig})
RONQ   onq      onv    1k
XLON   vdig vdd 0 onv on  lvshift
CWON   on       0      50f

*---------------------------------------------------------------- memory outputs on the inputs
CMA    ina      0      300f
RMA    ina      vcmi   2meg
CMB    inb      0      300f
RMB    inb      vcmi   2meg
CWA    ina      0      50f
CWB    inb      0      50f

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
CWV    vcmi     0      100f

*---------------------------------------------------------------- integrator and load
XINT   vdd 0 ina inb outp outn vcmi ibota ibts ibtl rst hold hold low low on  integrator
XCMP   vdd 0 outp outn low flag  comparator
CFLAG  flag     0      10f
CWP    outp     0      50f
CWN    outn     0      50f

*---------------------------------------------------------------- measurement
* Settled means the output common mode within 10 mV of its value at the
* end of the run and VCMI within 1 mV of its sleeping value. A run that
* stopped early, or a node still off at the end, prints no settling time.
.tran 10n {tstop}
.control
save v(outp) v(outn) v(vcmi) v(on)
run
let final = length(time) - 1
let common_mode = (v(outp) + v(outn))/2
let awake = time ge twake
let asleep = (time gt twake - 1u) * (time lt twake)
let vcmi_sleep = mean(v(vcmi) * asleep) / mean(asleep)
let cm_off = abs(common_mode - common_mode[final]) gt 0.01
let vcmi_off = abs(v(vcmi) - vcmi_sleep) gt 0.001
let last = vecmax(((cm_off + vcmi_off) gt 0) * awake * time)
let vcmi_step = 1000 * vecmax(abs(v(vcmi) - vcmi_sleep) * awake)
let cm_sleep = mean(common_mode * asleep) / mean(asleep)
let cm_final = common_mode[final]
echo "output_cm_sleep_v = $&cm_sleep"
echo "output_cm_v = $&cm_final"
echo "vcmi_step_mv = $&vcmi_step"
if time[final] lt tstop - 1n
  echo "error: the run stopped before its end"
else
  if last gt time[final] - 0.5u
    echo "error: the core is still settling at the end of the run"
  else
    let settle_us = 1e6 * (last - twake) * (last gt twake) + 0
    let margin_us = 1e6 * lead - settle_us
    echo "settle_us = $&settle_us"
    echo "margin_us = $&margin_us"
  end
end
.endc
.end
