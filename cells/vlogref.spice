*----------------------------------------------------------------------
* vlogref.spice  VLOG from a replica of the pixel
*----------------------------------------------------------------------

* The bench reference current is pulled out of VLOG. At 1 uA, the two
* reset copies carry 500 nA each, so a pixel at 500 nA settles with M2 at
* the replica's gate voltage and about 1 uA of readout current. Both
* thresholds and the temperature then move VLOG, not the log range.

.subckt vlogref VDD VSS VLOG

* readout copy, diode-connected
XR2  PD   PD   VDD  VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+    as=0.374p ad=0.374p ps=2.88u  pd=2.88u

* reset copies, body tied to their source as in the pixel
XR1A VLOG VLOG PD   PD   sg13_hv_pmos  w=2u   l=0.4u ng=1
+    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XR1B VLOG VLOG PD   PD   sg13_hv_pmos  w=2u   l=0.4u ng=1
+    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* reservoir for the RSTG driver
* Each reset release draws the charge of the RSTG line from it, and the
* replica pulls it back up. Tied to VSS, because the reference current
* alone would have to pull a VDD-tied plate down after power-up.
XC1  VLOG VSS  cap_cmim      w=26u  l=26u

.ends vlogref
