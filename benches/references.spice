*----------------------------------------------------------------------
* references.spice  Bench references of the column and pixel
*----------------------------------------------------------------------
.include ../cells/vlogref.spice
.include ../cells/vrstref.spice

* ---------------------------------------------------------------- values
.param vrst   = {vdd - 1.7}
.param irst_a = 1u
.param vy     = {vdd - 0.25}
.param ilog_a = 1u
.param ibts_a = 0.3u
.param ibtl_a = 3.5u

* ---------------------------------------------------------------- voltages
* Every reference ramps up from zero with the supply, as at power-up, in a
* transient. The dc values serve operating points of AC and noise decks.
VYS   vy_s   0 dc {vy} pwl(0 0 50n 0 250n {vy})
RY    vy_s   vy   100

* VLOG comes from the pixel replica, which has its own feed at the VDD
* level so that the power figures count its draw.
VLOGS vlog_s 0 dc {vdd} pwl(0 0 50n 0 250n {vdd})
RLOG  vlog_s vlog_vdd 100
XVLOG vlog_vdd 0 vlog vlogref

* VRST comes from the readout replica, on its own feed as well. It drives
* the line at vrst_s and senses it at the pixels' end, vrst. The vrst
* parameter above is only the nominal level at tt, for decks that force
* the photodiode to it.
VRSTF vrstf_s 0 dc {vdd} pwl(0 0 50n 0 250n {vdd})
RRSTF vrstf_s vrst_vdd 100
XVRST vrst_vdd 0 vy irst vrst_s vrst vrstref
RRST  vrst_s vrst 100

* ---------------------------------------------------------------- currents
* ILOG and the thresholds are pulled out of their pins, IRST is pushed
* into its pin from the VRST feed. The threshold sources are shunted by
* 10 G, because 100 Meg at the 2.3 V of the IBTS pin added 8 % to IBTS.
ILOG  vlog 0 dc {ilog_a} pwl(0 0 50n 0 250n {ilog_a})
RBLOG vlog 0 100Meg
IRST  vrst_vdd irst dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST irst 0 100Meg
IBTS  ibts 0 dc {ibts_a} pwl(0 0 50n 0 250n {ibts_a})
RBTS  ibts 0 10G
IBTL  ibtl 0 dc {ibtl_a} pwl(0 0 50n 0 250n {ibtl_a})
RBTL  ibtl 0 10G
