pixel_log: pixel log range at 5, 50 and 500 nA through one frame
*----------------------------------------------------------------------
* pixel_log.spice  Pixel response over the log range
*----------------------------------------------------------------------
.include ../cells/pixel.spice
.include ../cells/cci.spice
.include pixel_frame.spice

* ---------------------------------------------------------------- columns
* Z of each CCI goes into a PMOS diode of the memory's coarse size in
* place of the memory pair, since only the bus current is read here.
* Each CCI has its own 100 Ohm from the VY source, as in the column, and
* each pixel has its own VRST reference, as every column has.

IPH1    vdd pd1 pwl(0 0 50n 0 250n 5n)
IRST1   vrst_vdd irst1 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST1  irst1 0 100Meg
XVRST1  vrst_vdd 0 vy irst1 vrst_s1 vrst1 vrstref
RRST1   vrst_s1 vrst1 100
XPIX1   vdd pd1 rstg vrst1 selb bus1 pixel
VBUS1   bus1 x1 0
CBUS1   x1 0 2p
IBCCI1  vdd ibcci1 pwl(0 0 50n 0 250n 2.5u)
RBCCI1  ibcci1 0 100Meg
RY1     vy_s vy1 100
XCCI1   vdd 0 x1 vy1 z1 ibcci1 cci
XLOAD1  z1 z1 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH2    vdd pd2 pwl(0 0 50n 0 250n 50n)
IRST2   vrst_vdd irst2 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST2  irst2 0 100Meg
XVRST2  vrst_vdd 0 vy irst2 vrst_s2 vrst2 vrstref
RRST2   vrst_s2 vrst2 100
XPIX2   vdd pd2 rstg vrst2 selb bus2 pixel
VBUS2   bus2 x2 0
CBUS2   x2 0 2p
IBCCI2  vdd ibcci2 pwl(0 0 50n 0 250n 2.5u)
RBCCI2  ibcci2 0 100Meg
RY2     vy_s vy2 100
XCCI2   vdd 0 x2 vy2 z2 ibcci2 cci
XLOAD2  z2 z2 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH3    vdd pd3 pwl(0 0 50n 0 250n 500n)
IRST3   vrst_vdd irst3 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST3  irst3 0 100Meg
XVRST3  vrst_vdd 0 vy irst3 vrst_s3 vrst3 vrstref
RRST3   vrst_s3 vrst3 100
XPIX3   vdd pd3 rstg vrst3 selb bus3 pixel
VBUS3   bus3 x3 0
CBUS3   x3 0 2p
IBCCI3  vdd ibcci3 pwl(0 0 50n 0 250n 2.5u)
RBCCI3  ibcci3 0 100Meg
RY3     vy_s vy3 100
XCCI3   vdd 0 x3 vy3 z3 ibcci3 cci
XLOAD3  z3 z3 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ---------------------------------------------------------------- measures
.save v(pd1) v(pd2) v(pd3) v(vrst1) v(vrst2) v(vrst3) i(VBUS1) i(VBUS2) i(VBUS3)
* KLU, because the default solver's pivot order took 68 ms a factorisation
* with a reference a pixel at ss_cold, 1032 CPU-s for pixel_transfer
.options klu
.tran 5n {tend}

* PD against VRST at the end of the reset slot
.meas tran error1        find par('v(pd1) - v(vrst1)') at={t0 + 25.16u}
.meas tran error2        find par('v(pd2) - v(vrst2)') at={t0 + 25.16u}
.meas tran error3        find par('v(pd3) - v(vrst3)') at={t0 + 25.16u}
.meas tran reset_error_mv param='1e3 * max(abs(error1), max(abs(error2), abs(error3)))'

* delta-reset output, I_R at the end of the reset slot less I_S at the
* end of sample 2
.meas tran is1           avg i(VBUS1) from={t0 + 19.8u}  to={t0 + 19.98u}
.meas tran is2           avg i(VBUS2) from={t0 + 19.8u}  to={t0 + 19.98u}
.meas tran is3           avg i(VBUS3) from={t0 + 19.8u}  to={t0 + 19.98u}
.meas tran ir1           avg i(VBUS1) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran ir2           avg i(VBUS2) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran ir3           avg i(VBUS3) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_5n_ua     param='1e6 * (ir1 - is1)'
.meas tran idr_50n_ua    param='1e6 * (ir2 - is2)'
.meas tran idr_500n_ua   param='1e6 * (ir3 - is3)'
.meas tran log_step_ua   param='min(idr_50n_ua - idr_5n_ua, idr_500n_ua - idr_50n_ua)'

.end
