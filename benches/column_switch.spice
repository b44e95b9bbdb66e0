column_switch: a test frame right after a bright pixel frame
*----------------------------------------------------------------------
* column_switch.spice  Pixel frame, then a test frame
*----------------------------------------------------------------------
.param iph   = 500n
.param itest = 1u
.param test1 = 0
.param test2 = 1
.param ibota = 4u
.include column_rig.spice

* The pixel frame reads out while the test frame has begun, so both are
* judged: the pixel frame's flag and output, then the test frame.
.param expect_log = {itest > 2u ? 1 : 0}

.tran 20n {t1 + 28.2u}

* ---------------------------------------------------------------- pixel frame
.meas tran first_flag_ok find par('1 - abs((v(mode_a) > vdig / 2) - 1)') at={t0 + 27.9u}
.meas tran first_dro_ua  avg par('1e6 * i(VDRO)') from={t0 + 27.15u} to={t0 + 27.58u}

* ---------------------------------------------------------------- test frame
.include column_test_measures.spice
.end
