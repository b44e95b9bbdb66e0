*----------------------------------------------------------------------
* rstslew.spice  Slew limiter of the pixel reset gate
*----------------------------------------------------------------------

* A long transmission gate between the RSTG shifter and the reset line,
* so that the release rises over tens of ns. M1's channel then returns
* most of its charge to the low-impedance VRST line rather than to PD,
* which keeps the pedestal small with a reset transistor wide enough for
* a hard reset at ss, 3.0 V, 85 C. The NMOS passes the hard-reset low.

.subckt rstslew VH VSS A Y

XMN    A     VH    Y     VSS  sg13_hv_nmos  w=0.4u l=10u  ng=1
+      as=0.136p ad=0.136p ps=1.48u  pd=1.48u
XMP    A     VSS   Y     VH   sg13_hv_pmos  w=0.4u l=10u  ng=1
+      as=0.136p ad=0.136p ps=1.48u  pd=1.48u

.ends rstslew
