cci_step: Z current overshoot for a 10 % bus-current step at ibus
*----------------------------------------------------------------------
* cci_step.spice  CCI step response with column-bus load
*----------------------------------------------------------------------

.include ../cells/cci.spice
.include ../cells/pixel.spice
.include ../cells/testmirror.spice
.include ../cells/srmem_pair.spice

.param ibus   = 1u
.param tstep  = 8u
.param tstop  = {tstep+3u}
.param tr     = 5n

*----------------------------------------------------------------------
* Supply, references and bias currents
*----------------------------------------------------------------------

* Everything ramps from zero with the shared references, as at power-up,
* so the operating point is the one with the circuit off.
vsupply vsrc   0      pwl(0 0 50n 0 250n {vdd})
rsupply vsrc   VDD    1
.include references.spice
vcmiref vcref  0      pwl(0 0 50n 0 250n 0.95)
rcmi    vcref  VCMI   100

ibcci   VDD    IBCCI  pwl(0 0 50n 0 250n 2.5u)
ribcci  IBCCI  0      100Meg
ibj     VDD    IBJ    pwl(0 0 50n 0 250n 3u)
ribj    IBJ    0      100Meg

*----------------------------------------------------------------------
* Column bus
*----------------------------------------------------------------------

* step source in place of the pixel current
istep   VDD    BUS    pwl(0 0 50n 0 250n {ibus} {tstep} {ibus} {tstep+tr} {1.1*ibus})
ristep  VDD    BUS    100Meg
cbus    BUS    0      2p

* selected pixel with M2 cut off, for its output capacitance only
vpdoff  pdref  0      pwl(0 0 50n 0 250n {vdd})
rpdoff  pdref  PD     100
XPIX    VDD PD RSTG vrst SELB BUS pixel

* deselected test mirror
itest   ITEST  0      0
ritest  ITEST  0      100Meg
XMIR    VDD 0 vy ITEST TSELB BUS testmirror

XCCI    VDD 0 BUS vy Z IBCCI cci

*----------------------------------------------------------------------
* Memory D sampling Z
*----------------------------------------------------------------------

* D samples in its coarse phase, and S is parked on VCMI as it is
* whenever it neither samples nor drives.

vzsense ZM     Z      0
XMEM    VDD 0 ZM VCMI ZM VCMI VCMI IBJ
+       S_SMP S_CO S_FI S_OUT S_PARK D_SMP D_CO D_FI D_OUT D_PARK srmem_pair

*----------------------------------------------------------------------
* Static lines
*----------------------------------------------------------------------

vlo     lo     0      0
rrstg   VDD    RSTG   100
rselb   lo     SELB   100
rtselb  VDD     TSELB  100
rssmp   lo     S_SMP  100
rsco    lo     S_CO   100
rsfi    lo     S_FI   100
rsout   lo     S_OUT  100
rspark  VDD     S_PARK 100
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

.save i(vzsense) v(BUS) v(Z)
.tran 2n {tstop}

* Z sink current, initial, peak and final
.meas tran iz_initial    avg i(vzsense) from={tstep-0.5u} to={tstep}
.meas tran iz_peak       max i(vzsense) from={tstep} to={tstop}
.meas tran iz_final      avg i(vzsense) from={tstop-0.5u} to={tstop}
.meas tran overshoot_pct param='100*(iz_peak-iz_final)/(iz_final-iz_initial)'

.end
