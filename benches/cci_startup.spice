cci_startup: column bus against VY after a supply ramp at ibus
*----------------------------------------------------------------------
* cci_startup.spice  Conveyor start-up from a supply ramp
*----------------------------------------------------------------------

.include ../cells/cci.spice
.include ../cells/pixel.spice
.include ../cells/testmirror.spice
.include ../cells/srmem_pair.spice

.param ibus   = 1u
.param tend   = 250n
.param tstop  = {tend+20u}
.param band   = 30m
.csparam tend = {tend}
.csparam band = {band}
.csparam tstop = {tstop}

*----------------------------------------------------------------------
* Supply, references and bias currents, ramped together
*----------------------------------------------------------------------

* The shared references ramp from 50 to 250 ns, and so does the rest.
vsupply vsrc   0      pwl(0 0 50n 0 {tend} {vdd})
rsupply vsrc   VDD    1
.include references.spice
vcmiref vcref  0      pwl(0 0 50n 0 {tend} 0.95)
rcmi    vcref  VCMI   100

ibcci   VDD    IBCCI  pwl(0 0 50n 0 {tend} 2.5u)
ribcci  IBCCI  0      100Meg
ibj     VDD    IBJ    pwl(0 0 50n 0 {tend} 3u)
ribj    IBJ    0      100Meg

*----------------------------------------------------------------------
* Column bus
*----------------------------------------------------------------------

* The test mirror sources the bus current, so the bus can never be
* pushed above VDD while the conveyor is still off.
itest   ITEST  0      pwl(0 0 50n 0 {tend} {ibus})
ritest  ITEST  0      100Meg
XMIR    VDD 0 vy ITEST TSELB BUS testmirror

cbus    BUS    0      2p

* pixel held in reset and deselected
XPIX    VDD PD RSTG vrst SELB BUS pixel

XCCI    VDD 0 BUS vy Z IBCCI cci

*----------------------------------------------------------------------
* Memory D sampling Z
*----------------------------------------------------------------------

* D samples in its coarse phase, and S is parked on VCMI.
vzsense ZM     Z      0
XMEM    VDD 0 ZM VCMI ZM VCMI VCMI IBJ
+       S_SMP S_CO S_FI S_OUT S_PARK D_SMP D_CO D_FI D_OUT D_PARK srmem_pair

*----------------------------------------------------------------------
* Static lines, following the supply
*----------------------------------------------------------------------

vlo     lo     0      0
rrstg   lo     RSTG   100
rselb   VDD    SELB   100
rtselb  lo     TSELB  100
rssmp   lo     S_SMP  100
rsco    lo     S_CO   100
rsfi    lo     S_FI   100
rsout   lo     S_OUT  100
rspark  VDD    S_PARK 100
rdsmp   VDD    D_SMP  100
rdco    VDD    D_CO   100
rdfi    lo     D_FI   100
rdout   lo     D_OUT  100
rdpark  lo     D_PARK 100
cwrstg  RSTG   0      50f
cwselb  SELB   0      50f
cwtselb TSELB  0      50f
cwssmp  S_SMP  0      50f
cwsco   S_CO   0      50f
cwsfi   S_FI   0      50f
cwsout  S_OUT  0      50f
cwspark S_PARK 0      50f
cwdsmp  D_SMP  0      50f
cwdco   D_CO   0      50f
cwdfi   D_FI   0      50f
cwdout  D_OUT  0      50f
cwdpark D_PARK 0      50f

*----------------------------------------------------------------------
* Measurement
*----------------------------------------------------------------------

* The settling time is the last time after the ramp at which the bus is
* outside the band. A bus still outside at the end never settled, and a
* run that stopped early proves nothing, so neither prints a figure and
* the row fails.
.tran 5n {tstop}
.control
save v(BUS) v(vy) i(vzsense)
run
let error = abs(v(BUS) - v(vy))
let outside = (error gt band) * (time gt tend)
let last = vecmax(outside * time)
let final = length(time) - 1
let error_mv = 1e3 * error[final]
let iz_ua = 1e6 * i(vzsense)[final]
echo "final_error_mv = $&error_mv"
echo "z_final_ua = $&iz_ua"
if time[final] lt tstop - 1n
  echo "error: the run stopped before its end"
else
  if outside[final] gt 0
    echo "error: the bus is still outside the band at the end of the run"
  else
    let settle_us = 1e6 * (last - tend) * (last gt tend) + 0
    echo "settle_us = $&settle_us"
  end
end
.endc

.end
