testmirror_gain: test-mirror gain error at 10 uA into the conveyor
*----------------------------------------------------------------------
* testmirror_gain.spice  Test-mirror gain error at 10 uA
*----------------------------------------------------------------------

.include ../cells/testmirror.spice
.include ../cells/cci.spice

.param itop = 10u

* ---------------------------------------------------------------- supplies and references
VDD   vdd   0 pwl(0 0 50n 0 250n {vdd})
.include references.spice
IBCCI vdd   ibcci pwl(0 0 50n 0 250n 2.5u)
RBCCI ibcci 0 100Meg

* ---------------------------------------------------------------- mirror onto the bus
* The select is held on, and the conveyor holds the bus at VY as in the column.
IITEST itest_s 0 pwl(0 0 0.3u 0 1.3u {itop})
VITEST itest itest_s 0
CITEST itest 0 1p
VTSELB tselb 0 0
XMIR  vdd 0 vy itest tselb bus testmirror
VBUS  bus x 0
CBUS  x 0 2p
XCCI  vdd 0 x vy z ibcci cci
XLOAD z z vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ---------------------------------------------------------------- gain error
.save i(VBUS) i(VITEST)
.tran 10n 5u
.meas tran ibus avg i(VBUS)   from=4u to=5u
.meas tran iin  avg i(VITEST) from=4u to=5u
.meas tran gain_error_pct param='100 * (ibus / iin - 1)'
.end
