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

* ---------------------------------------------------------------- memory-S check frame
* Frame 1 is odd, so the mirror feeds sample 2 and the reset slot at
* 10 uA. I_DR is then ITEST less the copy in S, and the flag is linear.
.meas tran check_offset_na avg par('1e9 * i(VDRO)') from={t0 + 27.15u} to={t0 + 27.58u}
.meas tran check_flag_ok   find par('1 - (v(mode_a) > vdig / 2)') at={t0 + 27.9u}
.end
