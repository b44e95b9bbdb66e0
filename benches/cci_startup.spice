cci_startup: column bus against VY after a supply ramp at ibus
*----------------------------------------------------------------------
* cci_startup.spice  Conveyor start-up from a supply ramp
*----------------------------------------------------------------------

.include ../cells/cci.spice
.include ../cells/pixel.spice
.include ../cells/testmirror.spice
.include ../cells/srmem_pair.spice

.param ibus   = 1u
.param tstart = 1u
.param tramp  = 2u
.param tend   = {tstart+tramp}
.param tstop  = {tend+20u}
.param band   = 30m
.csparam tend = {tend}
.csparam band = {band}

*----------------------------------------------------------------------
* Supply, references and bias currents, ramped together
*----------------------------------------------------------------------

vsupply vsrc   0      pwl(0 0 {tstart} 0 {tend} {vdd})
rsupply vsrc   VDD    1
vyref   vyref  0      pwl(0 0 {tstart} 0 {tend} {vdd-0.25})
ry      vyref  Y      100
vrstref vrref  0      pwl(0 0 {tstart} 0 {tend} {vdd-1.7})
rrst    vrref  VRST   100
vcmiref vcref  0      pwl(0 0 {tstart} 0 {tend} 0.95)
rcmi    vcref  VCMI   100

ibcci   VDD    IBCCI  pwl(0 0 {tstart} 0 {tend} 2.5u)
ribcci  IBCCI  0      100Meg
ibj     VDD    IBJ    pwl(0 0 {tstart} 0 {tend} 3u)
ribj    IBJ    0      100Meg

*----------------------------------------------------------------------
* Column bus
*----------------------------------------------------------------------

* The test mirror sources the bus current, so the bus can never be
* pushed above VDD while the conveyor is still off.
itest   ITEST  0      pwl(0 0 {tstart} 0 {tend} {ibus})
ritest  ITEST  0      100Meg
XMIR    VDD 0 Y ITEST TSELB BUS testmirror

cbus    BUS    0      2p

* pixel held in reset and deselected
XPIX    VDD PD RSTG VRST SELB BUS pixel

XCCI    VDD 0 BUS Y Z IBCCI cci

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
* outside the band. A bus still outside at the end never settled, so no
* figure is printed and the row fails.
.tran 5n {tstop}
.control
save v(BUS) v(vyref) i(vzsense)
run
let error = abs(v(BUS) - v(vyref))
let outside = (error gt band) * (time gt tend)
let last = vecmax(outside * time)
let final = length(time) - 1
let error_mv = 1e3 * error[final]
let iz_ua = 1e6 * i(vzsense)[final]
echo "final_error_mv = $&error_mv"
echo "z_final_ua = $&iz_ua"
if outside[final] gt 0
  echo "error: the bus is still outside the band at the end of the run"
else
  let settle_us = 1e6 * (last - tend) * (last gt tend) + 0
  echo "settle_us = $&settle_us"
end
.endc

.end
