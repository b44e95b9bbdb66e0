* Netlist of two made-up cells for the flattening and size tests
.subckt leaf A B G
XM1 A G B B sg13_hv_nmos w=2u l=0.5u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u $ continued line and inline comment
C1  A B 1f
.ends leaf

.subckt pair VDD VSS IN OUT
XL1 IN  MID VDD leaf
XL2 MID OUT VSS leaf
XP1 OUT IN VDD VDD sg13_hv_pmos w=4u l=1u ng=2
.ends pair
