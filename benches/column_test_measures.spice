*----------------------------------------------------------------------
* column_test_measures.spice  Figures of a judged test frame
*----------------------------------------------------------------------
* Needs t1, vdig, itest and expect_log, and the rig's node and source names.
* The error is the mean of the magnitude, never less than the magnitude of
* the mean, so no param measure is needed.

* only what the measures read
.save i(VDRO) v(mode_a)

* delta-reset output against ITEST
.meas tran error_pct_fs avg par('100 * abs(i(VDRO) - itest) / 10u') from={t1 + 27.15u} to={t1 + 27.58u}
.meas tran offset_na    avg par('1e9 * (i(VDRO) - itest)') from={t1 + 27.15u} to={t1 + 27.58u}

* readings for the linearity record: the mean DRO current and V_OD just
* after the output window closes (it opens 30 ns after 27.1 us)
.meas tran test_dro_ua avg par('1e6 * i(VDRO)') from={t1 + 27.15u} to={t1 + 27.58u}
.meas tran test_vod_mv find par('1e3 * (v(outp) - v(outn))') at={t1 + 27.7u}

* production flag test
.meas tran test_flag_ok find par('1 - abs((v(mode_a) > vdig / 2) - expect_log)') at={t1 + 27.9u}
