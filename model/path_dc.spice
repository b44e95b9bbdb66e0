model path_dc: test mirror and conveyor copies over the ITEST range
*----------------------------------------------------------------------
* path_dc.spice  Test mirror onto the bus and the conveyor's Z copy
*----------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../benches/references.spice

* ---------------------------------------------------------------- supplies
VDD    vdd  0 {vdd}
VDIG   vdig 0 {vdig}
IBCCI  vdd ibcci 2.5u
RBCCI  ibcci 0 100Meg

* ---------------------------------------------------------------- test path
* The mirror is selected, the pixel is held in reset and deselected, as
* in a test frame. Z feeds a PMOS diode of the memory's coarse size.
IITEST itest_s 0 0
VITEST itest itest_s 0
CITEST itest 0 1p
XLTS   vdig vdd 0 0 tselb lvshift
CWTS   tselb 0 50f
XMIR   vdd 0 vy itest tselb mirbus testmirror
VMIR   mirbus bus 0

XPIX   vdd pd rstg vrst selb bus pixel
XLRST  vdig vlog 0 0    rstg lvshift
XLSEL  vdig vdd  0 vdig selb lvshift
CWRST  rstg 0 50f
CWSEL  selb 0 50f

VBUS   bus x 0
CBUS   x 0 2p
XCCI   vdd 0 x vy z ibcci cci
VZ     z zl 0
XLOAD  zl zl vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ---------------------------------------------------------------- analyses
.control
set wr_singlescale
set wr_vecnames
dc IITEST 0 10.5u 0.25u
wrdata path_dc.txt i(VITEST) i(VMIR) i(VBUS) i(VZ) v(x) v(vy)
.endc
.end
