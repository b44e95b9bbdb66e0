*----------------------------------------------------------------------
* srmem_pair.spice  Matched pair of coarse/fine current memories
*----------------------------------------------------------------------

.subckt srmem_pair VDD VSS IN_S OUT_S IN_D OUT_D VCMI IBJ
+ S_SMP S_CO S_FI S_OUT S_PARK D_SMP D_CO D_FI D_OUT D_PARK

* VJ reference
XNJ1    IBJ    IBJ    VSS    VSS  sg13_hv_nmos w=1u   l=2u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ two halves, as the fine memory
XNJ2    IBJ    IBJ    VSS    VSS  sg13_hv_nmos w=1u   l=2u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

*----------------------------------------------------------------------
* Memory S
*----------------------------------------------------------------------

* phase complements, minimum size
XISPS   SMPB_S S_SMP  VDD    VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XISNS   SMPB_S S_SMP  VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XICPS   COB_S  S_CO   VDD    VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XICNS   COB_S  S_CO   VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XIFPS   FIB_S  S_FI   VDD    VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XIFNS   FIB_S  S_FI   VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* keeper enable, NOR of the phases on N, minimum size
XKP1S   K1_S   S_SMP  VDD    VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XKP2S   K2_S   S_OUT  K1_S   VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XKP3S   KEEP_S S_PARK K2_S   VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XKN1S   KEEP_S S_SMP  VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XKN2S   KEEP_S S_OUT  VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XKN3S   KEEP_S S_PARK VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* coarse memory
XPC1S   N_S    GP_S   VDD    VDD  sg13_hv_pmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ unit, four give VSG near 1.2 V at 18 uA
XPC2S   N_S    GP_S   VDD    VDD  sg13_hv_pmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XPC3S   N_S    GP_S   VDD    VDD  sg13_hv_pmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XPC4S   N_S    GP_S   VDD    VDD  sg13_hv_pmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XCGPS   GP_S   VDD    cap_cmim w=20u l=20u                                                          $ 0.6 pF against drain coupling and injection

* fine memory
XNF1S   N_S    GN_S   VSS    VSS  sg13_hv_nmos w=1u   l=2u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ half of the 2u/2u VCMI replica at J = 3 uA
XNF2S   N_S    GN_S   VSS    VSS  sg13_hv_nmos w=1u   l=2u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XCGNS   GN_S   VSS    cap_cmim w=18u l=18u                                                          $ 0.49 pF, injection against 200 ns settling

* coarse switch
* A PMOS alone serves, because N stays above 1.7 V in the coarse phase.
XSCS    GP_S   COB_S  N_S    VDD  sg13_hv_pmos w=0.5u l=0.4u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ small charge onto GP

* fine gate to VJ in the coarse phase
XSJS    GN_S   S_CO   IBJ    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ GN and VJ both near 0.9 V

* fine switch and half-size dummy
XSFS    GN_S   S_FI   N_S    VSS  sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the narrowest dummy
XSDS    GN_S   FIB_S  GN_S   VSS  sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of XSF

* sample transmission gate, N from 0.8 V to VDD - 0.7 V
XSSNS   N_S    S_SMP  IN_S   VSS  sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ carries the fine phase
XSSPS   N_S    SMPB_S IN_S   VDD  sg13_hv_pmos w=2u   l=0.4u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ carries the coarse phase

* output and park switches
XSOS    N_S    S_OUT  OUT_S  VSS  sg13_hv_nmos w=4u   l=0.45u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ 5 mV drop at 10 uA
XSKS    N_S    S_PARK VCMI   VSS  sg13_hv_nmos w=4u   l=0.45u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ 5 mV drop at 10 uA

* keeper
* The sequencer leaves N open for one period around every phase, and
* an open N runs to a rail and returns about 30 fC at the next read.
* The keeper holds it at VCMI in those gaps.
XSKKS   N_S    KEEP_S VCMI   VSS  sg13_hv_nmos w=2u   l=0.45u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ 10 mV drop at 10 uA

*----------------------------------------------------------------------
* Memory D
*----------------------------------------------------------------------

* phase complements, minimum size
XISPD   SMPB_D D_SMP  VDD    VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XISND   SMPB_D D_SMP  VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XICPD   COB_D  D_CO   VDD    VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XICND   COB_D  D_CO   VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XIFPD   FIB_D  D_FI   VDD    VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XIFND   FIB_D  D_FI   VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* keeper enable, NOR of the phases on N, minimum size
XKP1D   K1_D   D_SMP  VDD    VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XKP2D   K2_D   D_OUT  K1_D   VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XKP3D   KEEP_D D_PARK K2_D   VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XKN1D   KEEP_D D_SMP  VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XKN2D   KEEP_D D_OUT  VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XKN3D   KEEP_D D_PARK VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* coarse memory
XPC1D   N_D    GP_D   VDD    VDD  sg13_hv_pmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ unit, four give VSG near 1.2 V at 18 uA
XPC2D   N_D    GP_D   VDD    VDD  sg13_hv_pmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XPC3D   N_D    GP_D   VDD    VDD  sg13_hv_pmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XPC4D   N_D    GP_D   VDD    VDD  sg13_hv_pmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XCGPD   GP_D   VDD    cap_cmim w=20u l=20u                                                          $ 0.6 pF against drain coupling and injection

* fine memory
XNF1D   N_D    GN_D   VSS    VSS  sg13_hv_nmos w=1u   l=2u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XNF2D   N_D    GN_D   VSS    VSS  sg13_hv_nmos w=1u   l=2u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XCGND   GN_D   VSS    cap_cmim w=18u l=18u                                                          $ 0.49 pF, injection against 200 ns settling

* coarse switch
XSCD    GP_D   COB_D  N_D    VDD  sg13_hv_pmos w=0.5u l=0.4u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ small charge onto GP

* fine gate to VJ in the coarse phase
XSJD    GN_D   D_CO   IBJ    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ GN and VJ both near 0.9 V

* fine switch and half-size dummy
XSFD    GN_D   D_FI   N_D    VSS  sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the narrowest dummy
XSDD    GN_D   FIB_D  GN_D   VSS  sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of XSF

* sample transmission gate, N from 0.8 V to VDD - 0.7 V
XSSND   N_D    D_SMP  IN_D   VSS  sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ carries the fine phase
XSSPD   N_D    SMPB_D IN_D   VDD  sg13_hv_pmos w=2u   l=0.4u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ carries the coarse phase

* output and park switches
XSOD    N_D    D_OUT  OUT_D  VSS  sg13_hv_nmos w=4u   l=0.45u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ 5 mV drop at 10 uA
XSKD    N_D    D_PARK VCMI   VSS  sg13_hv_nmos w=4u   l=0.45u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ 5 mV drop at 10 uA

* keeper
XSKKD   N_D    KEEP_D VCMI   VSS  sg13_hv_nmos w=2u   l=0.45u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ 10 mV drop at 10 uA

.ends srmem_pair
