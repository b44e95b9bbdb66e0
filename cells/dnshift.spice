*----------------------------------------------------------------------
* dnshift.spice  Flag down-shifter from VDD to VDIG
*----------------------------------------------------------------------
.subckt dnshift VDIG VSS A Y

* input inverter on VDIG, thick oxide for the VDD-level gate
XMN1 AB A  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input swings rail to rail, small devices serve
XMP1 AB A  VDIG VDIG sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice XMN1, hv threshold at 1.08 V

* output inverter, restores the polarity
XMN2 Y  AB VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few ns into a gate input and wire
XMP2 Y  AB VDIG VDIG sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dnshift
