column_test: delta-reset output of a test frame after a full-scale one
*----------------------------------------------------------------------
* column_test.spice  Test frame after a full-scale test frame
*----------------------------------------------------------------------
.param iph   = 0
.param itest = 1u
.param test1 = 1
.param test2 = 1
.param ibota = 4u
.include column_rig.spice

.param expect_log = {itest > 2u ? 1 : 0}

.tran 20n {t1 + 28.2u}

.include column_test_measures.spice
.end
