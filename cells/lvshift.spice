*----------------------------------------------------------------------
* lvshift.spice  Phase level shifter from VDIG to VH
*----------------------------------------------------------------------
.subckt lvshift VDIG VH VSS A Y

* input complement on VDIG
XMNI AB A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ sized to switch at VDIG of 1.08 V
XMPI AB A VDIG VDIG sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stronger PMOS, hv threshold at low VDIG

* cross-coupled pair
XMN1 XN A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    $ wide to overpower the latch at 1.08 V gate drive
XMN2 XP AB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP1 XN XP VH VH sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ weak, long keepers
XMP2 XP XN VH VH sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffer on VH
XMNO Y XN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ a few ns into 50 fF of wire
XMPO Y XN VH VH sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lvshift
