*----------------------------------------------------------------------
* column.spice  Column readout top level
*----------------------------------------------------------------------
.subckt column VDD VSS VDIG VRST VLOG VY IBCCI IBJ IBOTA IBTS IBTL ITEST
+ BUS RSTG SELB DRO INA OUTP OUTN FLAG
+ P_RSTG P_SELB P_TSELB P_S_SMP P_S_CO P_S_FI P_S_OUT P_S_PARK
+ P_D_SMP P_D_CO P_D_FI P_D_OUT P_D_PARK P_I_RST P_I_HA P_I_HB P_I_TS P_I_TL P_LATCH P_I_ON

* signal path
XMIR   VDD VSS VY ITEST TSELB BUS testmirror
XCCI   VDD VSS BUS VY Z IBCCI cci
XMEM   VDD VSS Z INB Z DRO VCMI IBJ S_SMP S_CO S_FI S_OUT S_PARK D_SMP D_CO D_FI D_OUT D_PARK srmem_pair
XINT   VDD VSS INA INB OUTP OUTN VCMI IBOTA IBTS IBTL I_RST I_HA I_HB I_TS I_TL I_ON integrator
XCMP   VDD VSS OUTP OUTN LATCH FLAGH comparator

* flag down to the sequencer's supply
XDSH   VDIG VSS FLAGH FLAG dnshift

* phase level shifters
* The reset gate swings between 0 and VLOG, so its shifter runs from VLOG,
* and its release is slowed.
XLRSTG VDIG VLOG VSS P_RSTG  RSTG_D lvshift
XSRSTG VLOG VSS  RSTG_D RSTG rstslew
XLSELB VDIG VDD  VSS P_SELB  SELB   lvshift
XLTSEL VDIG VDD  VSS P_TSELB TSELB  lvshift
XLSSMP VDIG VDD  VSS P_S_SMP S_SMP  lvshift
XLSCO  VDIG VDD  VSS P_S_CO  S_CO   lvshift
XLSFI  VDIG VDD  VSS P_S_FI  S_FI   lvshift
XLSOUT VDIG VDD  VSS P_S_OUT S_OUT  lvshift
XLSPRK VDIG VDD  VSS P_S_PARK S_PARK lvshift
XLDSMP VDIG VDD  VSS P_D_SMP D_SMP  lvshift
XLDCO  VDIG VDD  VSS P_D_CO  D_CO   lvshift
XLDFI  VDIG VDD  VSS P_D_FI  D_FI   lvshift
XLDOUT VDIG VDD  VSS P_D_OUT D_OUT  lvshift
XLDPRK VDIG VDD  VSS P_D_PARK D_PARK lvshift
XLIRST VDIG VDD  VSS P_I_RST I_RST  lvshift
XLIHA  VDIG VDD  VSS P_I_HA  I_HA   lvshift
XLIHB  VDIG VDD  VSS P_I_HB  I_HB   lvshift
XLITS  VDIG VDD  VSS P_I_TS  I_TS   lvshift
XLITL  VDIG VDD  VSS P_I_TL  I_TL   lvshift
XLLAT  VDIG VDD  VSS P_LATCH LATCH  lvshift
XLION  VDIG VDD  VSS P_I_ON  I_ON   lvshift

* estimated wire loads
CWRSTG RSTG   VSS 50f
CWSELB SELB   VSS 50f
CWTSEL TSELB  VSS 50f
CWSSMP S_SMP  VSS 50f
CWSCO  S_CO   VSS 50f
CWSFI  S_FI   VSS 50f
CWSOUT S_OUT  VSS 50f
CWSPRK S_PARK VSS 50f
CWDSMP D_SMP  VSS 50f
CWDCO  D_CO   VSS 50f
CWDFI  D_FI   VSS 50f
CWDOUT D_OUT  VSS 50f
CWDPRK D_PARK VSS 50f
CWIRST I_RST  VSS 50f
CWIHA  I_HA   VSS 50f
CWIHB  I_HB   VSS 50f
CWITS  I_TS   VSS 50f
CWITL  I_TL   VSS 50f
CWLAT  LATCH  VSS 50f
CWION  I_ON   VSS 50f
CWFLAG FLAGH  VSS 50f
CWZ    Z      VSS 100f
CWINA  INA    VSS 50f
CWINB  INB    VSS 50f
CWVCMI VCMI   VSS 100f
.ends column
