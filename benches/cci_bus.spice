cci_bus: column-bus voltage from VY over a 0 to 10 uA test-mirror sweep
*----------------------------------------------------------------------
* cci_bus.spice  Bus voltage and copies over the ITEST sweep
*----------------------------------------------------------------------

.include ../cells/cci.spice
.include ../cells/pixel.spice
.include ../cells/testmirror.spice
.include ../cells/srmem_pair.spice

.param tstart = 8u
.param thold  = 16u
.param tend   = 35u
.param itop   = 10u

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
* Test mirror sweep onto the bus
*----------------------------------------------------------------------

vitsense ITEST ITS    0
* ramp to 1 uA, hold, ramp to full scale, hold
* After power-up at zero current the mirror gate sits near VDD, and 1 uA
* takes a few microseconds to pull it down, so the 1 uA hold is long.
itest   ITS    0      pwl(0 0 {tstart} 0 {tstart+2u} {itop/10} {thold+1u} {itop/10}
+                         {tend-2u} {itop})
ritest  ITS    0      100Meg
XMIR    VDD 0 vy ITEST TSELB MIRBUS testmirror
vmsense MIRBUS BUS    0

cbus    BUS    0      2p

* pixel held in reset and deselected
XPIX    VDD PD RSTG vrst SELB BUS pixel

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
rrstg   lo     RSTG   100
rselb   VDD    SELB   100
rtselb  lo     TSELB  100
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

.save v(BUS) v(vy) i(vitsense) i(vmsense) i(vzsense)
.tran 5n {tend}

* bus against the reference VY over the whole sweep
.meas tran vbus_max      max v(BUS)   from={tstart-1u} to={tend}
.meas tran vbus_min      min v(BUS)   from={tstart-1u} to={tend}
.meas tran vy_value      avg v(vy) from={tstart-1u} to={tend}
.meas tran deviation_mv  param='1000*max(vbus_max-vy_value, vy_value-vbus_min)'

* mirror against the ITEST pin current and Z against the bus, on the holds
.meas tran imir_0        avg  i(vmsense)  from={tstart-1u} to={tstart}
.meas tran iz_0          avg  i(vzsense)  from={tstart-1u} to={tstart}
.meas tran itest_1u      avg  i(vitsense) from={thold+0.5u} to={thold+1u}
.meas tran imir_1u       avg  i(vmsense)  from={thold+0.5u} to={thold+1u}
.meas tran itest_10u     avg  i(vitsense) from={tend-0.5u} to={tend}
.meas tran imir_10u      avg  i(vmsense)  from={tend-0.5u} to={tend}
.meas tran iz_10u        avg  i(vzsense)  from={tend-0.5u} to={tend}
.meas tran mirror_error_pct param='100*max(abs(imir_1u/itest_1u-1), abs(imir_10u/itest_10u-1))'
.meas tran z_offset_na   param='1e9*(iz_0-imir_0)'
.meas tran z_error_pct   param='100*(iz_10u/imir_10u-1)'

.end
