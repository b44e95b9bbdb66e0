column_flag: mode flag, power and delta-reset output of a pixel frame
*----------------------------------------------------------------------
* column_flag.spice  Pixel frame after a full-scale test frame
*----------------------------------------------------------------------
.param iph   = 5n
.param itest = 0
.param test1 = 1
.param test2 = 0
.param ibota = 4u
.include column_rig.spice

* ---------------------------------------------------------------- judged frame
* Level latches 26.7 us into frame 2 and the mode register follows one
* period later.
.param expect_log = {iph > 1n ? 1 : 0}

.tran 20n {t1 + 28.2u}

.include column_flag_measures.spice
.end
