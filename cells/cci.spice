*----------------------------------------------------------------------
* cci.spice  First-generation current conveyor
*----------------------------------------------------------------------

.subckt cci VDD VSS X Y Z IBCCI

*----------------------------------------------------------------------
* Bias
*----------------------------------------------------------------------

* reference diode and PMOS bias at half the pin current
XMB0   IBCCI IBCCI VSS   VSS  sg13_hv_nmos  w=4u   l=2u   ng=1
+      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMB1   PB    IBCCI VSS   VSS  sg13_hv_nmos  w=2u   l=2u   ng=1
+      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMPB   PB    PB    VDD   VDD  sg13_hv_pmos  w=32u  l=2u   ng=4
+      as=8.48p  ad=6.08p  ps=50.1u  pd=33.5u

* NMOS cascode gate, quarter current
* The long diode leaves at least 0.36 V across the mirror bottom devices
* at ss, -20 C and full scale.
XMPN   VCN   PB    VDD   VDD  sg13_hv_pmos  w=16u  l=2u   ng=2
+      as=5.44p  ad=3.04p  ps=33.4u  pd=16.8u
XMNC   VCN   VCN   VSS   VSS  sg13_hv_nmos  w=0.5u l=12u  ng=1
+      as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* PMOS cascode gate, quarter current
* The long diode holds the removal source at 0.35 V or more.
XMNP   VCP   IBCCI VSS   VSS  sg13_hv_nmos  w=1u   l=2u   ng=1
+      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMPC   VCP   VCP   VDD   VDD  sg13_hv_pmos  w=1u   l=8u   ng=1
+      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

*----------------------------------------------------------------------
* Conveyor core
*----------------------------------------------------------------------

* bias into X and Y, one and a half times the diode
* These sources see only the 0.25 V between VDD and the bus. At about
* 2 uA they are in weak inversion, with a saturation voltage of 0.10 V
* at ss, -20 C and 0.12 V at tt.
XMPX   X     PB    VDD   VDD  sg13_hv_pmos  w=48u  l=2u   ng=6
+      as=11.52p ad=9.12p  ps=66.9u  pd=50.3u
XMPY   Y     PB    VDD   VDD  sg13_hv_pmos  w=48u  l=2u   ng=6
+      as=11.52p ad=9.12p  ps=66.9u  pd=50.3u

* translinear pair, diode on the Y side
XMX    D1    G     X     VDD  sg13_hv_pmos  w=8u   l=1u   ng=2
+      as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
XMY    G     G     Y     VDD  sg13_hv_pmos  w=8u   l=1u   ng=2
+      as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u

* wide-swing cascode mirror, input D1, 2 um bottoms for matching
XM3C   D1    VCN   N3    VSS  sg13_hv_nmos  w=12u  l=1u   ng=2
+      as=4.08p  ad=2.28p  ps=25.4u  pd=12.8u
XM3B   N3    D1    VSS   VSS  sg13_hv_nmos  w=12u  l=2u   ng=2
+      as=4.08p  ad=2.28p  ps=25.4u  pd=12.8u
XM4C   G     VCN   N4    VSS  sg13_hv_nmos  w=12u  l=1u   ng=2
+      as=4.08p  ad=2.28p  ps=25.4u  pd=12.8u
XM4B   N4    D1    VSS   VSS  sg13_hv_nmos  w=12u  l=2u   ng=2
+      as=4.08p  ad=2.28p  ps=25.4u  pd=12.8u

* compensation of the translinear loop
* The loop is positive feedback with a return ratio near 1. Its damping
* is about 0.5 sqrt(C(D1) / C(X)) (1 + gm R), so with the 2 pF bus the
* mirror input carries 2.4 pF, and the resistor adds damping at high
* current.
XRC    D1    DC    VSS  rsil      w=0.5u l=140u
XCC    DC    VSS   cap_cmim  w=40u  l=40u

* start-up sink
* A small standing sink on G keeps the loop out of its zero-current
* state. It costs the VY pin 50 nA and the bus under 1 mV.
XMSU   G     IBCCI VSS   VSS  sg13_hv_nmos  w=0.4u l=10u  ng=1
+      as=0.136p ad=0.136p ps=1.48u  pd=1.48u

*----------------------------------------------------------------------
* Z output
*----------------------------------------------------------------------

XM5C   Z     VCN   N5    VSS  sg13_hv_nmos  w=12u  l=1u   ng=2
+      as=4.08p  ad=2.28p  ps=25.4u  pd=12.8u
XM5B   N5    D1    VSS   VSS  sg13_hv_nmos  w=12u  l=2u   ng=2
+      as=4.08p  ad=2.28p  ps=25.4u  pd=12.8u

* bias removal, a copy of the X source held near its drain voltage
XMPZ   ZP    PB    VDD   VDD  sg13_hv_pmos  w=48u  l=2u   ng=6
+      as=11.52p ad=9.12p  ps=66.9u  pd=50.3u
XMPZC  Z     VCP   ZP    VDD  sg13_hv_pmos  w=16u  l=1u   ng=2
+      as=5.44p  ad=3.04p  ps=33.4u  pd=16.8u

.ends cci
