*----------------------------------------------------------------------
* column_frames_measures.spice  Output and flag of three frames
*----------------------------------------------------------------------
* Needs t0, frame and vdig, and the rig's node and source names.

* only what the measures read
.save i(VDRO) v(mode_a) v(pd) v(vrst)

* delta-reset output inside each frame's output window
* An average over a window past the end of a stopped run prints zero
* rather than failing, so read it with the flags and simulated_us.
.meas tran dro1_ua avg par('1e6 * i(VDRO)') from={t0 + 27.15u} to={t0 + 27.58u}
.meas tran dro2_ua avg par('1e6 * i(VDRO)') from={t0 + frame + 27.15u} to={t0 + frame + 27.58u}
.meas tran dro3_ua avg par('1e6 * i(VDRO)') from={t0 + 2 * frame + 27.15u} to={t0 + 2 * frame + 27.58u}

* mode flag of each frame, one period after its level latch, 1 for log
.meas tran flag1 find par('v(mode_a) > vdig / 2') at={t0 + 27.9u}
.meas tran flag2 find par('v(mode_a) > vdig / 2') at={t0 + frame + 27.9u}
.meas tran flag3 find par('v(mode_a) > vdig / 2') at={t0 + 2 * frame + 27.9u}

* photodiode and VRST line at the clock edge that ends each reset
* The release follows 30 ns later, the sequencer's output delay.
.meas tran pd_start1_v   find v(pd)   at={t0}
.meas tran pd_start2_v   find v(pd)   at={t0 + frame}
.meas tran pd_start3_v   find v(pd)   at={t0 + 2 * frame}
.meas tran vrst_start1_v find v(vrst) at={t0}
.meas tran vrst_start2_v find v(vrst) at={t0 + frame}
.meas tran vrst_start3_v find v(vrst) at={t0 + 2 * frame}
