model memory_hold: output conductance of the held memories at each stored level
*----------------------------------------------------------------------
* memory_hold.spice  Held memories against their output voltage
*----------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vcmi = 0.85

* ---------------------------------------------------------------- supplies
VDD    vdd  0 {vdd}
VCMIS  vcmi 0 {vcmi}
VOUT   vout 0 {vcmi}
IBJ    vdd ibj 3u
RBJ    ibj 0 100Meg

* ---------------------------------------------------------------- pairs
* One pair for each cycle of the memory transient, its gates held at the
* voltages that cycle left. D drives vout as in a read, and S sinks from
* vout as in the reset slot. The model script adds the holding sources,
* VHOLD_ and the node's flat name.
XMEM0  vdd 0 vout0s outs0 ind0 vout0d vcmi ibj
+      vdd 0 0 0 0 0 0 0 vdd 0 srmem_pair
XMEM1  vdd 0 vout1s outs1 ind1 vout1d vcmi ibj
+      vdd 0 0 0 0 0 0 0 vdd 0 srmem_pair
XMEM2  vdd 0 vout2s outs2 ind2 vout2d vcmi ibj
+      vdd 0 0 0 0 0 0 0 vdd 0 srmem_pair
VS0    vout vout0s 0
VD0    vout vout0d 0
VS1    vout vout1s 0
VD1    vout vout1d 0
VS2    vout vout2s 0
VD2    vout vout2d 0
ROS0   outs0 vcmi 1G
RID0   ind0  vcmi 1G
ROS1   outs1 vcmi 1G
RID1   ind1  vcmi 1G
ROS2   outs2 vcmi 1G
RID2   ind2  vcmi 1G

* ---------------------------------------------------------------- analysis
.csparam low_c  = {vcmi - 0.06}
.csparam high_c = {vcmi + 0.06}
.control
set wr_singlescale
set wr_vecnames
dc VOUT $&low_c $&high_c 5m
wrdata memory_hold.txt i(VS0) i(VD0) i(VS1) i(VD1) i(VS2) i(VD2)
* capacitance of the fine storage gate of D, held by its source
ac lin 1 1meg 1meg
wrdata memory_gate.txt i(VHOLD_XMEM2_GN_D)
.endc
.end
