*----------------------------------------------------------------------
* column_flag_measures.spice  Figures of a judged pixel frame
*----------------------------------------------------------------------
* Needs t1, frame, vdig and expect_log, and the rig's node and source names.
* Figures are scaled inside par(), because a param measure fails in a deck
* of this size (ngspice loses the placeholder of its expression).

* only what the measures read
.save v(mode_a) v(outp) v(outn) v(vdd) i(VDD) v(vdig) i(VDIG) v(vy_s) i(VYS)
+ v(vrst_s) i(VRSTS) v(vlog_s) i(VLOGS) i(VDRO) v(pd) v(vrst) v(ina) v(xcol.vcmi) v(xcol.inb)

* mode flag, one period after the level latch
.meas tran log_flag find par('v(mode_a) > vdig / 2') at={t1 + 27.9u}
.meas tran flag_ok  find par('1 - abs((v(mode_a) > vdig / 2) - expect_log)') at={t1 + 27.9u}

* integrator output at the two decisions, positive where the comparator
* sets its flag (slope or level big)
.meas tran slope_vod_mv find par('1e3 * (v(outp) - v(outn))') at={t1 + 21.5u}
.meas tran level_vod_mv find par('1e3 * (v(outp) - v(outn))') at={t1 + 26.7u}

* power over the frame, every supply and reference
.meas tran power_mw avg par('-1e3 * (v(vdd) * i(VDD) + v(vdig) * i(VDIG) + v(vy_s) * i(VYS) + v(vrstf_s) * i(VRSTF) + v(vlog_s) * i(VLOGS))')
+ from={t1} to={t1 + frame}

* current of the VRST reference, bench IRST included
.meas tran vrstref_ua avg par('-1e6 * i(VRSTF)') from={t1} to={t1 + frame}

* delta-reset output, inside the output window
.meas tran dro_ua   avg par('1e6 * i(VDRO)') from={t1 + 27.15u} to={t1 + 27.58u}

* photodiode against VRST at the end of reset
.meas tran reset_error_mv find par('1e3 * abs(v(pd) - v(vrst))') at={t1 + 25.25u}

* integrator inputs against VCMI inside the five integrating windows
* Each window opens 30 ns after its clock edge, the sequencer's output delay.
.meas tran input_excursion_mv max par('((time > t1 + 20.33u && time < t1 + 20.83u) || (time > t1 + 20.93u && time < t1 + 21.43u)
+ || (time > t1 + 25.53u && time < t1 + 26.03u) || (time > t1 + 26.13u && time < t1 + 26.63u)
+ || (time > t1 + 27.13u && time < t1 + 27.63u)) ? 1e3 * max(abs(v(ina) - v(xcol.vcmi)), abs(v(xcol.inb) - v(xcol.vcmi))) : 0')
+ from={t1 + 20.2u} to={t1 + 28.1u}

* current out of the VY pin, over the frame and at its largest
.meas tran vy_pin_ua      avg par('-1e6 * i(VYS)') from={t1} to={t1 + frame}
.meas tran vy_pin_peak_ua max par('1e6 * abs(i(VYS))') from={t1} to={t1 + frame}
