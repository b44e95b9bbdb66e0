model noise_integrator: integrator output noise in a window and at its reset (estimate)
*----------------------------------------------------------------------
* noise_integrator.spice  Integrator noise, window and reset states
*----------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../benches/references.spice

* ---------------------------------------------------------------- supplies
VDD    vdd  0 {vdd}
IBJA   vdd ibja 3u
RBJA   ibja 0 100Meg
IBOTAA vdd ibotaa 4u
RBOTAA ibotaa 0 100Meg
IBOTAB vdd ibotab 4u
RBOTAB ibotab 0 100Meg
IBTSB  ibtsb 0 {ibts_a}
RBTSB  ibtsb 0 10G
IBTLB  ibtlb 0 {ibtl_a}
RBTLB  ibtlb 0 10G

* ---------------------------------------------------------------- window
* Memory D, holding the current of a dark pixel, drives INA while INB is
* held, as in the output window. S is parked. A resistor across each
* integrating capacitor gives the loop a DC point with the few tens of nA
* that D leaves. With 1 Meg the operating point failed through gmin and
* source stepping, so it is 100k, and the model script restores the
* integrator's response below its corner of 160 kHz. Its own noise is
* 0.4 nA in a window.
XMEMA  vdd 0 insa outsa inda outda vcmia ibja
+      0 0 0 0 vdd 0 0 0 vdd 0 srmem_pair
RINSA  insa vcmia 1G
RINDA  inda vcmia 1G
XINTA  vdd 0 outda outsa outpa outna vcmia ibotaa ibts ibtl
+      0 0 vdd 0 0 vdd integrator
RDCA   outda outna 100k
RDCB   outsa outpa 100k

* ---------------------------------------------------------------- reset
* The integrator in reset, as just before a window opens. Its inputs are
* tied to VCMI, so no memory is needed on them.
XINTB  vdd 0 outdb outsb outpb outnb vcmib ibotab ibtsb ibtlb
+      vdd vdd vdd 0 0 vdd integrator

* ---------------------------------------------------------------- analysis
* A start near the working point spares the operating point its gmin stepping.
.nodeset v(outpa)={0.43*vdd} v(outna)={0.43*vdd} v(outda)=0.85 v(outsa)=0.85 v(vcmia)=0.85
.nodeset v(outpb)={0.43*vdd} v(outnb)={0.43*vdd} v(vcmib)=0.85

* The input of the noise analysis is a dummy, only output noise is read.
VNREF  nref 0 dc 0 ac 1
RNREF  nref 0 1k
.control
set wr_singlescale
set wr_vecnames
noise v(outpa, outna) VNREF dec 20 1k 100g
setplot noise1
wrdata noise_window.txt onoise_spectrum
noise v(outpb, outnb) VNREF dec 20 1k 100g
print onoise_total
.endc
.end
