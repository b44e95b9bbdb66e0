*----------------------------------------------------------------------
* vrstref.spice  VRST from a replica of the pixel readout
*----------------------------------------------------------------------

* Ten copies of M2 in series carry a tenth of the pixel's reset current
* at the same gate and drain voltages, with the short-channel behaviour of
* the pixel device. The loop holds the replica drain at VY while IRST
* flows, so VRST sits where M2 gives ten times IRST at every corner.
*
* VRST is the driven end of the line and SENSE its far end, at the pixels.
* The replica gates hang on SENSE, so the line's own drop is inside the loop.

.subckt vrstref VDD VSS VY IRST VRST SENSE

*----------------------------------------------------------------------
* Bias
*----------------------------------------------------------------------

* IRST is pushed into the diode, two units of 1/4 um
XMB0   IRST  IRST  VSS   VSS  sg13_hv_nmos  w=1u   l=4u   ng=1
+      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMB1   IRST  IRST  VSS   VSS  sg13_hv_nmos  w=1u   l=4u   ng=1
+      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* replica sink, IRST
XMS0   RD    IRST  VSS   VSS  sg13_hv_nmos  w=1u   l=4u   ng=1
+      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMS1   RD    IRST  VSS   VSS  sg13_hv_nmos  w=1u   l=4u   ng=1
+      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* amplifier tail, half of IRST
XMT0   TAIL  IRST  VSS   VSS  sg13_hv_nmos  w=1u   l=4u   ng=1
+      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* follower sink, twice IRST
* It must take every current that the pixels return into the line, the
* photocurrent of each pixel in the log region included.
XMF0   VRST  IRST  VSS   VSS  sg13_hv_nmos  w=1u   l=4u   ng=1
+      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMF1   VRST  IRST  VSS   VSS  sg13_hv_nmos  w=1u   l=4u   ng=1
+      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMF2   VRST  IRST  VSS   VSS  sg13_hv_nmos  w=1u   l=4u   ng=1
+      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMF3   VRST  IRST  VSS   VSS  sg13_hv_nmos  w=1u   l=4u   ng=1
+      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

*----------------------------------------------------------------------
* Replica of the readout and select
*----------------------------------------------------------------------

* readout copies, pixel M2 size
XR2A   R1    SENSE VDD   VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+      as=0.374p ad=0.374p ps=2.88u  pd=2.88u
XR2B   R2    SENSE R1    VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+      as=0.374p ad=0.374p ps=2.88u  pd=2.88u
XR2C   R3    SENSE R2    VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+      as=0.374p ad=0.374p ps=2.88u  pd=2.88u
XR2D   R4    SENSE R3    VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+      as=0.374p ad=0.374p ps=2.88u  pd=2.88u
XR2E   R5    SENSE R4    VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+      as=0.374p ad=0.374p ps=2.88u  pd=2.88u
XR2F   R6    SENSE R5    VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+      as=0.374p ad=0.374p ps=2.88u  pd=2.88u
XR2G   R7    SENSE R6    VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+      as=0.374p ad=0.374p ps=2.88u  pd=2.88u
XR2H   R8    SENSE R7    VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+      as=0.374p ad=0.374p ps=2.88u  pd=2.88u
XR2I   R9    SENSE R8    VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+      as=0.374p ad=0.374p ps=2.88u  pd=2.88u
XR2J   MID   SENSE R9    VDD  sg13_hv_pmos  w=1.1u l=1u   ng=1
+      as=0.374p ad=0.374p ps=2.88u  pd=2.88u

* select copy, a tenth of M3's width at its length, gate at VSS as when
* selected. Ten copies in series would load RD with 70 fF of channel.
XR3    RD    VSS   MID   VDD  sg13_hv_pmos  w=0.4u l=0.4u ng=1
+      as=0.136p ad=0.136p ps=1.48u  pd=1.48u

*----------------------------------------------------------------------
* Amplifier and follower
*----------------------------------------------------------------------

* NMOS pair in weak inversion, inputs at VY near VDD, mirror diode on
* the RD side so that the output rises with RD
XNA    DA    RD    TAIL  VSS  sg13_hv_nmos  w=8u   l=2u   ng=1
+      as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
XNB    OUT   VY    TAIL  VSS  sg13_hv_nmos  w=8u   l=2u   ng=1
+      as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
XPA    DA    DA    VDD   VDD  sg13_hv_pmos  w=4u   l=2u   ng=1
+      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XPB    OUT   DA    VDD   VDD  sg13_hv_pmos  w=4u   l=2u   ng=1
+      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* dominant pole on the amplifier output
* Tied to VDD, so the output starts high at power-up and VRST comes up
* with the follower, and VRST follows VDD at high frequency as M2's
* source does. Sized at ff, 3.6 V, -20 C, where the replica's gain and
* the pair's gm put the crossover highest (1.8 MHz, 54 deg), below the
* follower pole and the replica drain's lag near 7 and 10 MHz.
XCC    OUT   VDD   cap_cmim      w=13u  l=13u

* NMOS follower, which sources strongly and sinks its bias
XNF    VDD   OUT   VRST  VSS  sg13_hv_nmos  w=4u   l=1u   ng=1
+      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* line reservoir, takes the reset charge of the pixels
XCR    VRST  VSS   cap_cmim      w=18u  l=18u

.ends vrstref
