vlogref: VLOG level, its recovery after a reset release, and a 500 nA pixel on it
*----------------------------------------------------------------------
* vlogref.spice  VLOG reference driving the reset line
*----------------------------------------------------------------------
.include ../cells/pixel.spice
.include ../cells/cci.spice
.include pixel_frame.spice

* ---------------------------------------------------------------- pixel at 500 nA
IPH   vdd pd pwl(0 0 50n 0 250n 500n)
XPIX  vdd pd rstg vrst selb bus pixel
VBUS  bus x 0
CBUS  x 0 2p
IBCCI vdd ibcci pwl(0 0 50n 0 250n 2.5u)
RBCCI ibcci 0 100Meg
XCCI  vdd 0 x vy z ibcci cci
XLOAD z z vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ---------------------------------------------------------------- measures
.save v(vlog) v(vdd) v(pd) i(VBUS)
.tran 5n {tend}

* VLOG before the release, its dip as the reset line is charged from it,
* and what is left of the dip 2 us later
.meas tran vlog_v        find v(vlog) at={t0 - 20n}
.meas tran vlog_low      min  v(vlog) from={t0} to={t0 + 2u}
.meas tran vlog_late     find v(vlog) at={t0 + 2u}
.meas tran dip_mv        param='1e3 * (vlog_v - vlog_low)'
.meas tran recovery_mv   param='1e3 * abs(vlog_v - vlog_late)'

* readout current of the 500 nA pixel at the end of sample 2
.meas tran readout_ua    avg par('1e6 * i(VBUS)') from={t0 + 19.8u} to={t0 + 19.98u}

.end
