*----------------------------------------------------------------------
* pixel.spice  Three-transistor current-mode pixel
*----------------------------------------------------------------------

.subckt pixel VDD PD RSTG VRST SELB BUS

* photodiode, 20 fF at 1.7 V reverse bias
XD1  PD   VDD   dpantenna     w=5.9u l=5.9u

* reset, hard at RSTG = 0 and logarithmic at RSTG = VLOG
* Sized to hold PD within 10 mV of VRST at 500 nA at ss, -20 C, 3.0 V,
* where body effect leaves M1 only about 0.1 V of overdrive.
XM1  PD   RSTG  VRST  VDD  sg13_hv_pmos  w=12u  l=0.4u ng=2
+    as=4.08p  ad=2.28p  ps=25.4u  pd=12.8u

* readout in triode, 10 uA at |VGS| = 1.7 V with 0.25 V across
XM2  MID  PD    VDD   VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+    as=0.374p ad=0.374p ps=2.88u  pd=2.88u

* select, below 2 kOhm on
XM3  BUS  SELB  MID   VDD  sg13_hv_pmos  w=4u   l=0.4u ng=1
+    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

.ends pixel
