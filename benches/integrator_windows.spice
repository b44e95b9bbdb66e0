integrator_windows: slope comparison of two sequential single-sided windows
*----------------------------------------------------------------------
* integrator_windows.spice  Slope windows on the integrator
*----------------------------------------------------------------------
.include ../cells/integrator.spice
.include ../cells/comparator.spice
.include ../cells/lvshift.spice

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

* Phase sources at VDIG, as the sequencer's gates give them, reach the
* lines through the column's level shifter and the wire across the column.
VDIG   vdig     0      {vdig}
VRST   rst_s    0      pwl(0 {vdig} {tstart-period-th} {vdig} {tstart-period+th} 0
+                          {tstart+13*period-th} 0 {tstart+13*period+th} {vdig})
VHA    ha_s     0      pwl(0 {vdig} {tstart-period-th} {vdig} {tstart-period+th} 0
+                          {tstart+6*period-th} 0 {tstart+6*period+th} {vdig})
VHB    hb_s     0      pwl(0 {vdig} {tstart+5*period-th} {vdig} {tstart+5*period+th} 0
+                          {tstart+12*period-th} 0 {tstart+12*period+th} {vdig})
VTS    ts_s     0      pwl(0 0 {tstart+6*period-th} 0 {tstart+6*period+th} {vdig}
+                          {tstart+11*period-th} {vdig} {tstart+11*period+th} 0)
VTL    tl_s     0      0
VON    on_s     0      pwl(0 0 {tstart-13*period-th} 0 {tstart-13*period+th} {vdig})
VLAT   lat_s    0      pwl(0 0 {tstart+12*period-th} 0 {tstart+12*period+th} {vdig}
+                          {tstart+13*period-th} {vdig} {tstart+13*period+th} 0)
VOA    oa_s     0      pwl(0 0 {tstart-th} 0 {tstart+th} {vdig}
+                          {tstart+5*period-th} {vdig} {tstart+5*period+th} 0)
VPA    pa_s     0      pwl(0 {vdig} {tstart-th} {vdig} {tstart+th} 0
+                          {tstart+5*period-th} 0 {tstart+5*period+th} {vdig})
VOB    ob_s     0      pwl(0 0 {tstart+6*period-th} 0 {tstart+6*period+th} {vdig}
+                          {tstart+11*period-th} {vdig} {tstart+11*period+th} 0)
VPB    pb_s     0      pwl(0 {vdig} {tstart+6*period-th} {vdig} {tstart+6*period+th} 0
+                          {tstart+11*period-th} 0 {tstart+11*period+th} {vdig})
RGRST  rst_s    rst_g    1k
RGHA   ha_s     ha_g     1k
RGHB   hb_s     hb_g     1k
RGTS   ts_s     ts_g     1k
RGTL   tl_s     tl_g     1k
RGON   on_s     on_g     1k
RGLAT  lat_s    lat_g    1k
RGOA   oa_s     oa_g     1k
RGPA   pa_s     pa_g     1k
RGOB   ob_s     ob_g     1k
RGPB   pb_s     pb_g     1k
XDRST  vdig     VDD      0        rst_g    rst      lvshift
XDHA   vdig     VDD      0        ha_g     ha       lvshift
XDHB   vdig     VDD      0        hb_g     hb       lvshift
XDTS   vdig     VDD      0        ts_g     ts       lvshift
XDTL   vdig     VDD      0        tl_g     tl       lvshift
XDON   vdig     VDD      0        on_g     on       lvshift
XDLAT  vdig     VDD      0        lat_g    latch    lvshift
XDOA   vdig     VDD      0        oa_g     oa       lvshift
XDPA   vdig     VDD      0        pa_g     pa       lvshift
XDOB   vdig     VDD      0        ob_g     ob       lvshift
XDPB   vdig     VDD      0        pb_g     pb       lvshift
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
