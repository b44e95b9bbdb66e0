*----------------------------------------------------------------------
* testmirror.spice  1:1 test current mirror onto the column bus
*----------------------------------------------------------------------

.subckt testmirror VDD VSS VY ITEST TSELB BUS

*----------------------------------------------------------------------
* Mirror pair
*----------------------------------------------------------------------

* input and output, below 0.1 V of overdrive at 10 uA
* 1250 um2 each, so the gain spread that ITEST calibration leaves in a
* pixel reading stays within 1 % (3 sigma). 160 um2 gave 2.2 %.
XMI    A1    ITEST VDD   VDD  sg13_hv_pmos  w=250u l=5u   ng=10
+      as=55p    ad=47.5p  ps=304.4u pd=253.8u
XMO    B1    ITEST VDD   VDD  sg13_hv_pmos  w=250u l=5u   ng=10
+      as=55p    ad=47.5p  ps=304.4u pd=253.8u

* output select and its always-on copy in the input leg
XMSW   BUS   TSELB B1    VDD  sg13_hv_pmos  w=4u   l=0.4u ng=1
+      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMSD   A     VSS   A1    VDD  sg13_hv_pmos  w=4u   l=0.4u ng=1
+      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

*----------------------------------------------------------------------
* Wide-swing input
*----------------------------------------------------------------------

* cascode holding A at VY, four units
XMC    ITEST VC    A     VDD  sg13_hv_pmos  w=8u   l=1u   ng=4
+      as=2.12p  ad=1.52p  ps=14.1u  pd=9.52u

* replica unit from VY at a quarter of the current
* Its gate sits one cascode VSG below VY at the cascode's own current
* density, so A tracks VY over the whole ITEST range. A smaller replica
* current settles too slowly when ITEST rises from zero, which leaves A
* high and throws a glitch of about 2.8 uA onto the bus.
XMR    VC    VC    VY    VDD  sg13_hv_pmos  w=2u   l=1u   ng=1
+      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* quarter-current copy for the replica
XMO2   NR    ITEST VDD   VDD  sg13_hv_pmos  w=62.5u l=5u  ng=5
+      as=13.75p ad=13.75p ps=77.2u  pd=77.2u
XMN1   NR    NR    VSS   VSS  sg13_hv_nmos  w=2u   l=2u   ng=1
+      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMN2   VC    NR    VSS   VSS  sg13_hv_nmos  w=2u   l=2u   ng=1
+      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

.ends testmirror
