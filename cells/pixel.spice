*----------------------------------------------------------------------
* pixel.spice  Three-transistor current-mode pixel
*----------------------------------------------------------------------

.subckt pixel VDD PD RSTG VRST SELB BUS

* photodiode, 20 fF at 1.7 V reverse bias
XD1  PD   VDD   dpantenna     w=5.9u l=5.9u

* PD trim, top plate on PD, about 4 fF, which centres the knee range on
* 1 nA once VRST follows the readout transistor
XC1  PD   VDD   cap_cmim      w=1.6u l=1.6u

* reset, hard at RSTG = 0 and logarithmic at RSTG = VLOG
* M1 sits in its own n-well tied to PD, free of body effect. 2 um holds
* PD within 10 mV of VRST at 500 nA at ss, 3.0 V, 85 C, where VRST is
* lowest, and the slowed release (rstslew) keeps its pedestal small.
* The kit has no model of the well's junction to the substrate, which
* only adds to the PD capacitance and is left out.
XM1  PD   RSTG  VRST  PD   sg13_hv_pmos  w=2u   l=0.4u ng=1
+    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* readout in triode, 10 uA at the VRST of vrstref with 0.25 V across
XM2  MID  PD    VDD   VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+    as=0.374p ad=0.374p ps=2.88u  pd=2.88u

* select, below 2 kOhm on
XM3  BUS  SELB  MID   VDD  sg13_hv_pmos  w=4u   l=0.4u ng=1
+    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

.ends pixel
