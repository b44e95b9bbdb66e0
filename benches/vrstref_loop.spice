vrstref_loop: loop gain of the VRST reference by Tian's method, pixel in reset on the line
*----------------------------------------------------------------------
* vrstref_loop.spice  VRST reference loop gain by Tian's method
*----------------------------------------------------------------------
.include ../cells/pixel.spice

.param iph = 500n

* ---------------------------------------------------------------- supplies
VDD    vdd    0      {vdd}
VDIG   vdig   0      {vdig}
.include references.spice

* ---------------------------------------------------------------- reference under test
* Its own instance, with the loop broken between the far end of the line
* and the replica gates. The voltage probe has + on the replica side,
* the current probe feeds the line.
IRSTD  vdd    irstd  dc {irst_a}
RBRSTD irstd  0      100Meg
XDUT   vdd 0 vy irstd force sense vrstref
RLINE  force  line   100
CWL    line   0      200f
VTP    sense  line   dc 0 ac 1
ITP    0      line   dc 0 ac 0

* ---------------------------------------------------------------- load
* one pixel in reset, deselected, carrying iph into the line
IPH    vdd    pd     dc {iph}
XPIX   vdd pd rstg line selb bus pixel
RRSTG  0      rstg   1k
RSELB  vdd    selb   1k
RBUS   vy     bus    100
CWRSTG rstg   0      50f
CWSELB selb   0      50f

* ---------------------------------------------------------------- analysis
.control
save v(line) i(vtp)
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let line_v = v(line)
echo "line_v = $&line_v"
alter @vtp[acmag] = 1
alter @itp[acmag] = 0
ac dec 40 100 1g
set voltage_run = $curplot
alter @vtp[acmag] = 0
alter @itp[acmag] = 1
ac dec 40 100 1g
set current_run = $curplot
let lp_v1 = {$voltage_run}.v(line)
let lp_i1 = {$voltage_run}.i(vtp)
let lp_v2 = {$current_run}.v(line)
let lp_i2 = {$current_run}.i(vtp)
wrdata tian_vrstref.txt lp_v1 lp_i1 lp_v2 lp_i2
.endc
.end
