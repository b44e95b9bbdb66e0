*----------------------------------------------------------------------
* column_check_measures.spice  Figures of the memory-S check frame
*----------------------------------------------------------------------
* Needs t0 and vdig, and the rig's node and source names.

* Frame 1 is odd, so the mirror feeds sample 2 and the reset slot at
* 10 uA. I_DR is then ITEST less the copy in S, and the flag is linear.
.meas tran check_offset_na avg par('1e9 * i(VDRO)') from={t0 + 27.15u} to={t0 + 27.58u}
.meas tran check_flag_ok   find par('1 - (v(mode_a) > vdig / 2)') at={t0 + 27.9u}
