integrator_windows: slope comparison of two sequential single-sided windows
*----------------------------------------------------------------------
* integrator_windows.spice  Slope windows on the integrator
*----------------------------------------------------------------------
.include ../cells/integrator.spice
.include ../cells/comparator.spice

*---------------------------------------------------------------- settings
.param period  = 100n
.param tr      = 5n
.param th      = {tr/2}
.param its     = 0.3u
.param tstart  = 2u
.param tlatch  = {tstart + 12*period}
.param tstop   = {tstart + 14*period}

* Window A carries ia, window B carries ib in total, of which the
* integrator's own IBTS copy (its) is part.
.param ia_low  = 6.85u
.param ib_low  = 6.16u
.param ia_high = 10u
.param ib_high = 9.7u

.param ideal_low  = {1e5*(ia_low - ib_low)}
.param ideal_high = {1e5*(ia_high - ib_high)}

*---------------------------------------------------------------- slope rig
* Phase plan of the slope decision in clock periods from tstart, as the
* sequencer gives it: core woken at -13 from its sleep since power-up,
* reset released one period before window A, hold A open from -1 to 6,
* window A 0 to 5, hold B open from 5 to 12, window B and I_TS 6 to 11,
* latch 12 to 13.
.subckt slope_rig VDD VDDI OUTP OUTN INA INB VCMI params: ia=1u ib=1u
* The bias currents are steady, so they need no shunt for the operating
* point. A 100 MOhm shunt on IBTS added 23 nA (8 %) to the threshold of
* window B, and 2 mV of false error to V_OD.
IBOTA  VDD      ibota  4u
IBTS   ibts     0      {its}
IBTL   ibtl     0      3u

* phase sources, level-shifter impedance and wire load
VRST   rst_s    0      pwl(0 {vdd} {tstart-period-th} {vdd} {tstart-period+th} 0
+                          {tstart+13*period-th} 0 {tstart+13*period+th} {vdd})
VHA    ha_s     0      pwl(0 {vdd} {tstart-period-th} {vdd} {tstart-period+th} 0
+                          {tstart+6*period-th} 0 {tstart+6*period+th} {vdd})
VHB    hb_s     0      pwl(0 {vdd} {tstart+5*period-th} {vdd} {tstart+5*period+th} 0
+                          {tstart+12*period-th} 0 {tstart+12*period+th} {vdd})
VTS    ts_s     0      pwl(0 0 {tstart+6*period-th} 0 {tstart+6*period+th} {vdd}
+                          {tstart+11*period-th} {vdd} {tstart+11*period+th} 0)
VTL    tl_s     0      0
VON    on_s     0      pwl(0 0 {tstart-13*period-th} 0 {tstart-13*period+th} {vdd})
VLAT   lat_s    0      pwl(0 0 {tstart+12*period-th} 0 {tstart+12*period+th} {vdd}
+                          {tstart+13*period-th} {vdd} {tstart+13*period+th} 0)
VOA    oa_s     0      pwl(0 0 {tstart-th} 0 {tstart+th} {vdd}
+                          {tstart+5*period-th} {vdd} {tstart+5*period+th} 0)
VPA    pa_s     0      pwl(0 {vdd} {tstart-th} {vdd} {tstart+th} 0
+                          {tstart+5*period-th} 0 {tstart+5*period+th} {vdd})
VOB    ob_s     0      pwl(0 0 {tstart+6*period-th} 0 {tstart+6*period+th} {vdd}
+                          {tstart+11*period-th} {vdd} {tstart+11*period+th} 0)
VPB    pb_s     0      pwl(0 {vdd} {tstart+6*period-th} {vdd} {tstart+6*period+th} 0
+                          {tstart+11*period-th} 0 {tstart+11*period+th} {vdd})
RRST   rst_s    rst    100
RHA    ha_s     ha     100
RHB    hb_s     hb     100
RTS    ts_s     ts     100
RTL    tl_s     tl     100
RON    on_s     on     100
RLAT   lat_s    latch  100
ROA    oa_s     oa     100
RPA    pa_s     pa     100
ROB    ob_s     ob     100
RPB    pb_s     pb     100
CRST   rst      0      50f
CHA    ha       0      50f
CHB    hb       0      50f
CTS    ts       0      50f
CTL    tl       0      50f
CON    on       0      50f
CLAT   latch    0      50f
COA    oa       0      50f
CPA    pa       0      50f
COB    ob       0      50f
CPB    pb       0      50f

* memory outputs: held current, output switch to the input, park on VCMI
IA     VDD      srca   {ia}
XOA    srca     oa     INA      0  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPA    srca     pa     VCMI     0  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
CSA    srca     0      100f
IB     VDD      srcb   {ib - its}
XOB    srcb     ob     INB      0  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPB    srcb     pb     VCMI     0  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
CSB    srcb     0      100f

* parked memory on each input
CMA    INA      0      300f
RMA    INA      VCMI   2meg
CMB    INB      0      300f
RMB    INB      VCMI   2meg
CWA    INA      0      50f
CWB    INB      0      50f
CWV    VCMI     0      100f

* integrator, comparator and output wiring
XINT   VDDI 0 INA INB OUTP OUTN VCMI ibota ibts ibtl rst ha hb ts tl on  integrator
XCMP   VDD 0 OUTP OUTN latch flag  comparator
CFLAG  flag     0      10f
CWP    OUTP     0      50f
CWN    OUTN     0      50f
.ends slope_rig

*---------------------------------------------------------------- supply
VDD    vdd      0      {vdd}
VIDL   vdd      vddl   0
VIDH   vdd      vddh   0

*---------------------------------------------------------------- two cases
XLOW   vdd vddl outpl outnl inal inbl vcmil  slope_rig ia={ia_low}  ib={ib_low}
XHIGH  vdd vddh outph outnh inah inbh vcmih  slope_rig ia={ia_high} ib={ib_high}

*---------------------------------------------------------------- measurement
.tran 1n {tstop}
.save v(outpl) v(outnl) v(outph) v(outnh) v(inah) v(inbh) v(vcmih) i(vidl)

* V_OD just before the latch edge against the charge of the two windows
.meas tran vod_low_mv     find par('1000*(v(outpl)-v(outnl))') at={tlatch-th-1n}
.meas tran vod_high_mv    find par('1000*(v(outph)-v(outnh))') at={tlatch-th-1n}
.meas tran slope_error_mv find par('1000*max(abs(v(outpl)-v(outnl)-ideal_low), abs(v(outph)-v(outnh)-ideal_high))')
+                         at={tlatch-th-1n}

* inputs against VCMI at 10 uA, both windows but not the gap between them
.meas tran excursion_mv   max par('((time < tstart+5*period) || (time > tstart+6*period)) ? 1000*max(abs(v(inah)-v(vcmih)), abs(v(inbh)-v(vcmih))) : 0')
+                         from={tstart} to={tstart+11*period}

* integrator alone, in reset before the windows
.meas tran supply_ua      avg par('1e6*i(vidl)') from={tstart-5*period} to={tstart-period-th}
.end
