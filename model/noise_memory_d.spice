model noise_memory_d: fine storage gate of memory D in its fine phase (estimate)
*----------------------------------------------------------------------
* noise_memory_d.spice  Memory D sampling the reset less memory S
*----------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../benches/references.spice

.param pd_level = {vrst}
.param vcmi     = 0.85

* ---------------------------------------------------------------- supplies
VDD    vdd  0 {vdd}
VDIG   vdig 0 {vdig}
VCMIS  vcmi 0 {vcmi}
IBCCI  vdd ibcci 2.5u
RBCCI  ibcci 0 100Meg
IBJ    vdd ibj 3u
RBJ    ibj 0 100Meg

* ---------------------------------------------------------------- pixel and conveyor
* PD is held by a noiseless source at the reset level, because its own
* reset noise is counted apart. The select is on.
XPIX   vdd pd rstg vrst selb bus pixel
VPD    pd 0 {pd_level}
XLR    vdig vlog 0 vdig rstg lvshift
XLS    vdig vdd  0 0    selb lvshift
CWR    rstg 0 50f
CWS    selb 0 50f
CBUS   bus 0 2p
XCCI   vdd 0 bus vy z ibcci cci
CWZ    z 0 100f

* ---------------------------------------------------------------- memory pair
* D in its fine phase, S sinking its stored current from Z as in the
* reset slot. The held gates come from the memory transient.
XMEM   vdd 0 z ins z ind vcmi ibj
+      s_smp s_co s_fi s_out s_park d_smp d_co d_fi d_out d_park srmem_pair
VSSMP  s_smp  0 {vdd}
VSCO   s_co   0 0
VSFI   s_fi   0 0
VSOUT  s_out  0 0
VSPARK s_park 0 0
VDSMP  d_smp  0 {vdd}
VDCO   d_co   0 0
VDFI   d_fi   0 {vdd}
VDOUT  d_out  0 0
VDPARK d_park 0 0
RINS   ins vcmi 1G
RIND   ind vcmi 1G

* ---------------------------------------------------------------- analysis
* The input of the noise analysis is a dummy, only output noise is read.
VNREF  nref 0 dc 0 ac 1
RNREF  nref 0 1k
.control
set wr_singlescale
set wr_vecnames
noise v(xmem.gn_d) VNREF dec 20 1k 100g
print onoise_total
.endc
.end
