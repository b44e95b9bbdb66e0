column_test: memory-S check frame at full scale, then a judged test frame
*----------------------------------------------------------------------
* column_test.spice  Memory-S check frame, then a judged test frame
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

.include column_check_measures.spice
.end
