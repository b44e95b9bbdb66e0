*----------------------------------------------------------------------
* pixel_frame.spice  Supplies and phase drive of the pixel testbenches
*----------------------------------------------------------------------
.include ../cells/lvshift.spice
.include ../cells/rstslew.spice
.include references.spice

* ---------------------------------------------------------------- frame
* The reset is released at t0 and held again from t0 + 20.1 us, as in the
* column's pixel frame. Sample 2 ends the integration at t0 + 20 us, and
* the reset slot after it gives I_R at t0 + 25.2 us.
.param t0     = 2u
.param tedge  = 5n
.param tend   = {t0 + 25.3u}

* ---------------------------------------------------------------- supplies
VDD   vdd  0 pwl(0 0 50n 0 250n {vdd})
VDIG  vdig 0 pwl(0 0 50n 0 250n {vdig})

* ---------------------------------------------------------------- phases
* Phase lines at VDIG through the output resistance of a small gate. RSTG
* is high (VLOG) while integrating, SELB is low while selected.
VQRSTG q_rstg 0 pwl(0 0 {t0} 0 {t0 + tedge} {vdig}
+                   {t0 + 20.1u} {vdig} {t0 + 20.1u + tedge} 0)
VQSELB q_selb 0 pwl(0 0 50n 0 250n {vdig}
+                   {t0 + 11.9u} {vdig} {t0 + 11.9u + tedge} 0 {t0 + 14.0u} 0 {t0 + 14.0u + tedge} {vdig}
+                   {t0 + 17.9u} {vdig} {t0 + 17.9u + tedge} 0 {t0 + 20.0u} 0 {t0 + 20.0u + tedge} {vdig}
+                   {t0 + 23.0u} {vdig} {t0 + 23.0u + tedge} 0 {t0 + 25.2u} 0 {t0 + 25.2u + tedge} {vdig})
RQRSTG q_rstg p_rstg 1k
RQSELB q_selb p_selb 1k

* The reset gate swings between 0 and VLOG, so its shifter runs from VLOG,
* and its release is slowed as in the column.
XLRSTG vdig vlog 0 p_rstg rstg_d lvshift
XSRSTG vlog 0 rstg_d rstg rstslew
XLSELB vdig vdd  0 p_selb selb lvshift
CWRSTG rstg 0 50f
CWSELB selb 0 50f
