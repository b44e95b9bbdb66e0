pixel_pedestal: reset-release step and delta-reset output of a dark pixel
*----------------------------------------------------------------------
* pixel_pedestal.spice  Dark pixel through one frame
*----------------------------------------------------------------------
.include ../cells/pixel.spice
.include ../cells/cci.spice
.include pixel_frame.spice

* ---------------------------------------------------------------- dark pixel
XPIX  vdd pd rstg vrst selb bus pixel
VBUS  bus x 0
CBUS  x 0 2p

* Z goes into a PMOS diode of the memory's coarse size in place of the
* memory pair, since only the bus current is read here.
IBCCI vdd ibcci pwl(0 0 50n 0 250n 2.5u)
RBCCI ibcci 0 100Meg
XCCI  vdd 0 x vy z ibcci cci
XLOAD z z vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ---------------------------------------------------------------- measures
.save v(pd) v(vrst) i(VBUS)
.tran 5n {tend}

* PD step at the release, before the select lines move
.meas tran pd_held   find v(pd) at={t0 - 20n}
.meas tran pd_free   find v(pd) at={t0 + 2u}
.meas tran release_step_mv param='1e3 * (pd_free - pd_held)'

* bus current at the end of sample 2 and of the following reset slot
.meas tran is avg i(VBUS) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir avg i(VBUS) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran pedestal_ua param='1e6 * (ir - is)'

.end
