integrator_loop: differential and common-mode loop gain of the integrator by Tian's method
*----------------------------------------------------------------------
* integrator_loop.spice  Integrator loop gains by Tian's method
*----------------------------------------------------------------------
.include ../cells/integrator.spice
.include ../cells/comparator.spice

*---------------------------------------------------------------- settings
.param ipark   = 10u
.csparam vhigh = {vdd}

*---------------------------------------------------------------- supply and bias
VDD    vdd      0      {vdd}
IBOTA  vdd      ibota  4u
RBOTA  vdd      ibota  100meg
.include references.spice

*---------------------------------------------------------------- phases
* Reset, thresholds and latch stay low. The hold lines are set by the
* control section: both low, then I_HA high, then I_HB high.
VPH    phsrc    0      0
RPH    phsrc    phase  100
CPH    phase    0      150f
VHA    hasrc    0      0
RHA    hasrc    hold_a 100
CHA    hold_a   0      50f
VHB    hbsrc    0      0
RHB    hbsrc    hold_b 100
CHB    hold_b   0      50f

* OTA core awake, as in every window
VON    onsrc    0      {vdd}
RON    onsrc    on     100
CON    on       0      50f

*---------------------------------------------------------------- memory outputs on the inputs
* parked memory output: a few hundred fF and about 0.5 uA/V of output conductance
CMA    ina      0      300f
RMA    ina      vcmi   2meg
CMB    inb      0      300f
RMB    inb      vcmi   2meg

* memory parked on VCMI, its coarse device holding ipark
IPREF  pref     0      {ipark}
XPR1   pref     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPR2   pref     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPR3   pref     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPR4   pref     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO1   vcmi     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO2   vcmi     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO3   vcmi     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO4   vcmi     pref   vdd    vdd  sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CPARK  vcmi     0      300f

*---------------------------------------------------------------- integrator with probes
* Each output is broken between the OTA drains and its load. The voltage
* probe has + on the load side, the current probe feeds the drain side.
XINT   vdd 0 ina inb outp outn drp drn vcmi ibota ibts ibtl
+      phase hold_a hold_b phase phase on  integrator_core
VTP    outp     drp    dc 0 ac 1
VTN    outn     drn    dc 0 ac 1
ITP    0        drp    dc 0 ac 0
ITN    0        drn    dc 0 ac 0

*---------------------------------------------------------------- load
XCMP   vdd 0 outp outn phase flag  comparator
CFLAG  flag     0      10f
CWP    outp     0      50f
CWN    outn     0      50f
CWA    ina      0      50f
CWB    inb      0      50f
CWV    vcmi     0      100f

*---------------------------------------------------------------- analysis
* With one input held the circuit is no longer symmetric, and the two
* loops interact. Each margin is then that of one loop with the other
* closed, since the probes pass the other mode unchanged.
.control
save v(drp) v(drn) i(vtp) i(vtn)
set wr_singlescale
set wr_vecnames
option numdgt=9

let index = 0
foreach state free hold_a hold_b
  if index eq 1
    alter VHA dc = $&vhigh
  end
  if index eq 2
    alter VHA dc = 0
    alter VHB dc = $&vhigh
  end
  let index = index + 1

  * differential: probes in opposite polarity
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 1
  alter @vtn[acphase] = 180
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  ac dec 40 1k 10g
  set dmv = $curplot
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  alter @itn[acphase] = 180
  ac dec 40 1k 10g
  set dmi = $curplot

  * common mode: probes in the same polarity
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 1
  alter @vtn[acphase] = 0
  ac dec 40 1k 10g
  set cmv = $curplot
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  alter @itn[acphase] = 0
  ac dec 40 1k 10g
  set cmi = $curplot

  let dm_v1 = ({$dmv}.v(drp) - {$dmv}.v(drn))/2
  let dm_i1 = ({$dmv}.i(vtp) - {$dmv}.i(vtn))/2
  let dm_v2 = ({$dmi}.v(drp) - {$dmi}.v(drn))/2
  let dm_i2 = ({$dmi}.i(vtp) - {$dmi}.i(vtn))/2
  let cm_v1 = ({$cmv}.v(drp) + {$cmv}.v(drn))/2
  let cm_i1 = ({$cmv}.i(vtp) + {$cmv}.i(vtn))/2
  let cm_v2 = ({$cmi}.v(drp) + {$cmi}.v(drn))/2
  let cm_i2 = ({$cmi}.i(vtp) + {$cmi}.i(vtn))/2
  wrdata tian_{$state}.txt dm_v1 dm_i1 dm_v2 dm_i2 cm_v1 cm_i1 cm_v2 cm_i2
end
.endc
.end
