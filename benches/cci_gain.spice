cci_gain: gain of the conveyor's Z copy from 0 to 10 uA of bus current
*----------------------------------------------------------------------
* cci_gain.spice  Gain of the Z copy over the full scale
*----------------------------------------------------------------------

.include ../cells/cci.spice

.param tr = 5n

* ---------------------------------------------------------------- supplies and references
VDD   vdd   0 pwl(0 0 50n 0 250n {vdd})
.include references.spice
IBCCI vdd   ibcci pwl(0 0 50n 0 250n 2.5u)
RBCCI ibcci 0 100Meg

* ---------------------------------------------------------------- bus current
* The bus stays empty for 6 us, since the conveyor leaves its
* zero-current state within 4.1 us at worst (cci_startup), then steps to
* 10 uA. The source stands for the selected pixel.
IBUS  vdd bus_s pwl(0 0 6u 0 {6u + tr} 10u)
RBUS  vdd bus_s 100Meg
VBUS  bus_s x 0
CBUS  x 0 2p
XCCI  vdd 0 x vy z ibcci cci

* Z into a PMOS diode of the memory's coarse size, as memory D samples it
VZ    z zl 0
XLOAD zl zl vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ---------------------------------------------------------------- gain
.save i(VBUS) i(VZ)
.tran 10n 9u
.meas tran ibus_0  avg i(VBUS) from=5u   to=6u
.meas tran iz_0    avg i(VZ)   from=5u   to=6u
.meas tran ibus_10 avg i(VBUS) from=8u   to=9u
.meas tran iz_10   avg i(VZ)   from=8u   to=9u
* Z sinks its copy, so i(VZ) runs from the load and is negative
.meas tran gain_error_pct param='100 * ((iz_0 - iz_10) / (ibus_10 - ibus_0) - 1)'
.meas tran offset_na      param='-1e9 * iz_0'
.end
