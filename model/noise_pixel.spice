model noise_pixel: photodiode node noise at the hard reset (estimate)
*----------------------------------------------------------------------
* noise_pixel.spice  PD noise while the reset is on
*----------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../benches/references.spice

* ---------------------------------------------------------------- supplies
VDD   vdd  0 {vdd}
VDIG  vdig 0 {vdig}

* ---------------------------------------------------------------- pixel in reset
* RSTG at 0 and the select off, as at the end of the reset before the
* release freezes the PD noise.
XPIX  vdd pd rstg vrst selb bus pixel
XLR   vdig vlog 0 0    rstg lvshift
XLS   vdig vdd  0 vdig selb lvshift
CWR   rstg 0 50f
CWS   selb 0 50f
RYB   vy_s bus 100

* ---------------------------------------------------------------- analysis
* The input of the noise analysis is a dummy, only output noise is read.
VNREF nref 0 dc 0 ac 1
RNREF nref 0 1k
.control
set wr_singlescale
set wr_vecnames
noise v(pd) VNREF dec 20 1k 100g
print onoise_total
.endc
.end
