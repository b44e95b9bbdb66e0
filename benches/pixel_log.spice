pixel_log: pixel log range at 5, 50 and 500 nA after 20 us of integration
*----------------------------------------------------------------------
* pixel_log.spice  Pixel response over the log range
*----------------------------------------------------------------------

.include ../cells/pixel.spice
.include ../cells/cci.spice

* VLOG sits xlog below VDD, which puts the knee at 0.85 nA at tt
.param xlog   = 1.65
.param tr     = 5n
.param trst   = 1u
.param tint   = 6u
.param tread  = 26u

*----------------------------------------------------------------------
* Supplies, references and bias currents
*----------------------------------------------------------------------

vsupply vsrc   0      {vdd}
rsupply vsrc   VDD    1
vyref   vyref  0      {vdd-0.25}
ry      vyref  Y      100
vrstref vrref  0      {vdd-1.7}
rrst    vrref  VRST   100

ibcci1  0      IBCCI1 2.5u
ribcci1 IBCCI1 0      100Meg
ibcci2  0      IBCCI2 2.5u
ribcci2 IBCCI2 0      100Meg
ibcci3  0      IBCCI3 2.5u
ribcci3 IBCCI3 0      100Meg

* RSTG from its VLOG-supplied driver, hard reset from trst to tint
vrstg   rgsrc  0      pwl(0 {vdd-xlog} {trst} {vdd-xlog} {trst+tr} 0
+                         {tint} 0 {tint+tr} {vdd-xlog})
rrstg   rgsrc  RSTG   100
cwrstg  RSTG   0      50f

vselb   SELB   0      0

*----------------------------------------------------------------------
* Three columns at 5, 50 and 500 nA
*----------------------------------------------------------------------

* Z of each CCI goes into a PMOS diode of the memory's coarse size in
* place of the memory pair, since only the bus current is read here.

iph1    VDD    PD1    5n
XPIX1   VDD PD1 RSTG VRST SELB BUS1 pixel
vbus1   BUS1   X1     0
cbus1   X1     0      2p
XCCI1   VDD 0 X1 Y Z1 IBCCI1 cci
XLOAD1  Z1 Z1 VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

iph2    VDD    PD2    50n
XPIX2   VDD PD2 RSTG VRST SELB BUS2 pixel
vbus2   BUS2   X2     0
cbus2   X2     0      2p
XCCI2   VDD 0 X2 Y Z2 IBCCI2 cci
XLOAD2  Z2 Z2 VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

iph3    VDD    PD3    500n
XPIX3   VDD PD3 RSTG VRST SELB BUS3 pixel
vbus3   BUS3   X3     0
cbus3   X3     0      2p
XCCI3   VDD 0 X3 Y Z3 IBCCI3 cci
XLOAD3  Z3 Z3 VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

*----------------------------------------------------------------------
* Measurement
*----------------------------------------------------------------------

.save v(PD1) v(PD2) v(PD3) v(VRST) i(vbus1) i(vbus2) i(vbus3)
.tran 5n {tread}

* PD against VRST at the end of the reset
.meas tran vrst_end      find v(VRST) at={tint-20n}
.meas tran pd1_end       find v(PD1)  at={tint-20n}
.meas tran pd2_end       find v(PD2)  at={tint-20n}
.meas tran pd3_end       find v(PD3)  at={tint-20n}
.meas tran reset_error_mv param='1000*max(abs(pd1_end-vrst_end), max(abs(pd2_end-vrst_end), abs(pd3_end-vrst_end)))'

* PD step at the reset release, on the 5 nA pixel, which itself adds
* about 4 mV in the 20 ns
.meas tran pd1_release   find v(PD1)  at={tint+20n}
.meas tran release_step_mv param='1000*(pd1_release-pd1_end)'

* bus current at the reset level and after 20 us of integration
.meas tran ir1           avg i(vbus1) from={tint-0.3u} to={tint-0.1u}
.meas tran ir2           avg i(vbus2) from={tint-0.3u} to={tint-0.1u}
.meas tran ir3           avg i(vbus3) from={tint-0.3u} to={tint-0.1u}
.meas tran is1           avg i(vbus1) from={tread-0.2u} to={tread}
.meas tran is2           avg i(vbus2) from={tread-0.2u} to={tread}
.meas tran is3           avg i(vbus3) from={tread-0.2u} to={tread}
.meas tran idr_5n_ua     param='1e6*(ir1-is1)'
.meas tran idr_50n_ua    param='1e6*(ir2-is2)'
.meas tran idr_500n_ua   param='1e6*(ir3-is3)'
.meas tran log_step_ua   param='min(idr_50n_ua-idr_5n_ua, idr_500n_ua-idr_50n_ua)'

.end
