cci_step: Z current overshoot for a 10 % bus-current step at ibus
*----------------------------------------------------------------------
* cci_step.spice  CCI step response with column-bus load
*----------------------------------------------------------------------

.include ../cells/cci.spice
.include ../cells/pixel.spice
.include ../cells/testmirror.spice
.include ../cells/srmem_pair.spice

.param ibus   = 1u
.param tstep  = 3u
.param tr     = 5n

*----------------------------------------------------------------------
* Supplies, references and bias currents
*----------------------------------------------------------------------

vsupply vsrc   0      {vdd}
rsupply vsrc   VDD    1
vyref   vyref  0      {vdd-0.25}
ry      vyref  Y      100
vrstref vrref  0      {vdd-1.7}
rrst    vrref  VRST   100
vcmiref vcref  0      0.95
rcmi    vcref  VCMI   100

ibcci   0      IBCCI  2.5u
ribcci  IBCCI  0      100Meg
ibj     0      IBJ    3u
ribj    IBJ    0      100Meg

*----------------------------------------------------------------------
* Column bus
*----------------------------------------------------------------------

* step source in place of the pixel current
istep   VDD    BUS    pwl(0 {ibus} {tstep} {ibus} {tstep+tr} {1.1*ibus})
ristep  VDD    BUS    100Meg
cbus    BUS    0      2p

* selected pixel with M2 cut off, for its output capacitance only
vpdoff  pdref  0      {vdd}
rpdoff  pdref  PD     100
XPIX    VDD PD RSTG VRST SELB BUS pixel

* deselected test mirror
itest   ITEST  0      0
ritest  ITEST  0      100Meg
XMIR    VDD 0 Y ITEST TSELB BUS testmirror

XCCI    VDD 0 BUS Y Z IBCCI cci

*----------------------------------------------------------------------
* Memory D sampling Z
*----------------------------------------------------------------------

* D samples in its coarse phase, and S is parked on VCMI as it is
* whenever it neither samples nor drives. The storage gates of S sit
* behind open switches with no DC path, and the operating point fell back
* to a transient start until they were given a held sample as their
* initial condition.

vzsense ZM     Z      0
XMEM    VDD 0 ZM VCMI ZM VCMI VCMI IBJ
+       S_SMP S_CO S_FI S_OUT S_PARK D_SMP D_CO D_FI D_OUT D_PARK srmem_pair
.ic v(xmem.gp_s)={vdd-1.1} v(xmem.gn_s)=0.9

*----------------------------------------------------------------------
* Static lines
*----------------------------------------------------------------------

vlo     lo     0      0
vhi     hi     0      {vdd}
rrstg   hi     RSTG   100
rselb   lo     SELB   100
rtselb  hi     TSELB  100
rssmp   lo     S_SMP  100
rsco    lo     S_CO   100
rsfi    lo     S_FI   100
rsout   lo     S_OUT  100
rspark  hi     S_PARK 100
rdsmp   hi     D_SMP  100
rdco    hi     D_CO   100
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
.tran 2n 6u

* Z sink current, initial, peak and final
.meas tran iz_initial    avg i(vzsense) from={tstep-0.5u} to={tstep}
.meas tran iz_peak       max i(vzsense) from={tstep} to=6u
.meas tran iz_final      avg i(vzsense) from=5.5u to=6u
.meas tran overshoot_pct param='100*(iz_peak-iz_final)/(iz_final-iz_initial)'

.end
