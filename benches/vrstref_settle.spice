vrstref_settle: VRST start-up after the supply ramp and its settling after a reset release
*----------------------------------------------------------------------
* vrstref_settle.spice  VRST line at power-up and at a reset release
*----------------------------------------------------------------------
.include ../cells/pixel.spice
.include ../cells/lvshift.spice
.include ../cells/rstslew.spice

.param iph     = 500n
.param tramp   = 250n
.param t0      = 8u
.param tstop   = {t0 + 4u}
.param band    = 10m
.csparam tramp = {tramp}
.csparam t0    = {t0}
.csparam tstop = {tstop}
.csparam band  = {band}

* ---------------------------------------------------------------- supplies
VDD   vdd  0 pwl(0 0 50n 0 {tramp} {vdd})
VDIG  vdig 0 pwl(0 0 50n 0 {tramp} {vdig})
.include references.spice

* ---------------------------------------------------------------- pixel in reset
* The pixel is held in reset from power-up and released at t0, so the
* line carries its photocurrent and then takes M1's release charge. It is
* deselected, and its bus sits on VY.
IPH    vdd pd pwl(0 0 50n 0 {tramp} {iph})
XPIX   vdd pd rstg vrst selb bus pixel
RBUS   vy bus 100
VQRSTG q_rstg 0 pwl(0 0 {t0} 0 {t0 + 5n} {vdig})
RQRSTG q_rstg p_rstg 1k
XLRSTG vdig vlog 0 p_rstg rstg_d lvshift
XSRSTG vlog 0 rstg_d rstg rstslew
XLSELB vdig vdd  0 vdig   selb lvshift
CWRSTG rstg 0 50f
CWSELB selb 0 50f

* line to the pixel array
CWRST  vrst 0 200f

* ---------------------------------------------------------------- measurement
* Start-up is the last time after the ramp at which the line is outside
* the band around its level just before the release. Settling is the
* distance from the level 3 us after the release, 1 us after it. A run
* that stopped early prints neither, so the rows fail.
.tran 5n {tstop}
.control
save v(vrst) v(vdd) v(pd) v(xvrst.out) v(xvrst.rd) v(vy)
run
let final = length(time) - 1
if time[final] lt tstop - 1n
  echo "error: the run stopped before its end"
else
  let held = time le t0
  let before = vecmax(held * (time lt t0 - 20n) * time)
  let kb = 0
  while time[kb] lt before
    let kb = kb + 1
  end
  let level = v(vrst)[kb]
  let outside = (abs(v(vrst) - level) gt band) * (time gt tramp) * held
  let last = vecmax(outside * time)
  let startup_us = 1e6 * (last - tramp) * (last gt tramp) + 0
  let k1 = kb
  while time[k1] lt t0 + 1u
    let k1 = k1 + 1
  end
  let k3 = k1
  while time[k3] lt t0 + 3u
    let k3 = k3 + 1
  end
  let settle_mv = 1e3 * abs(v(vrst)[k1] - v(vrst)[k3])
  let vrst_v = level
  let headroom_v = v(vdd)[kb] - level
  let rd_error_mv = 1e3 * (v(xvrst.rd)[kb] - v(vy)[kb])
  let out_v = v(xvrst.out)[kb]
  let reset_error_mv = 1e3 * abs(v(pd)[kb] - level)
  echo "vrst_v = $&vrst_v"
  echo "vdd_less_vrst_v = $&headroom_v"
  echo "replica_drain_mv = $&rd_error_mv"
  echo "amplifier_out_v = $&out_v"
  echo "reset_error_mv = $&reset_error_mv"
  echo "startup_us = $&startup_us"
  echo "settle_mv = $&settle_mv"
end
.endc
.end
