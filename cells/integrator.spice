*----------------------------------------------------------------------
* integrator.spice  Fully differential integrator with VCMI buffer
*----------------------------------------------------------------------
.subckt integrator VDD VSS INA INB OUTP OUTN VCMI IBOTA IBTS IBTL
+ I_RST I_HA I_HB I_TS I_TL I_ON
XCORE VDD VSS INA INB OUTP OUTN OUTP OUTN VCMI IBOTA IBTS IBTL
+ I_RST I_HA I_HB I_TS I_TL I_ON integrator_core
.ends integrator

* The OTA drains (DRP, DRN) and the output nets are separate ports so that
* the loop testbench can break both loops there. The wrapper above ties them.
.subckt integrator_core VDD VSS INA INB OUTP OUTN DRP DRN VCMI IBOTA IBTS IBTL
+ I_RST I_HA I_HB I_TS I_TL I_ON

*---------------------------------------------------------------- bias
* 4 uA unit from IBOTA, its PMOS diode at half and the cascode gates at
* a quarter of it. The diode has the 4 um finger of the tail, since a
* 2 um diode at a quarter read 5 % more current in every copy.
XBN0  IBOTA   IBOTA   VSS     VSS  sg13_hv_nmos w=4u   l=2u as=2p   ad=2p   ps=9u   pd=9u
XBN1  pbias   IBOTA   VSS     VSS  sg13_hv_nmos w=2u   l=2u as=1p   ad=1p   ps=5u   pd=5u
XBN2  pcasc   IBOTA   VSS     VSS  sg13_hv_nmos w=1u   l=2u as=0.5p ad=0.5p ps=3u   pd=3u
XBP0  pbias   pbias   VDD     VDD  sg13_hv_pmos w=4u   l=2u as=2p   ad=2p   ps=9u   pd=9u

* The VCMI buffer has a diode of its own, because the channels that form
* in the tail and tops as the core wakes pull pbias up by 0.12 V.
XBN4  pbuf    IBOTA   VSS     VSS  sg13_hv_nmos w=2u   l=2u as=1p   ad=1p   ps=5u   pd=5u
XBP3  pbuf    pbuf    VDD     VDD  sg13_hv_pmos w=4u   l=2u as=2p   ad=2p   ps=9u   pd=9u

* cascode gates, about 0.4 V across the sinks and the tops
XBP1  pcasc   pcasc   VDD     VDD  sg13_hv_pmos w=1u   l=8u as=0.5p ad=0.5p ps=3u   pd=3u
XBP2  ncasc   pbias   VDD     VDD  sg13_hv_pmos w=2u   l=2u as=1p   ad=1p   ps=5u   pd=5u
XBN3  ncasc   ncasc   VSS     VSS  sg13_hv_nmos w=1u   l=8u as=0.5p ad=0.5p ps=3u   pd=3u

* common-mode target near 0.45 VDD, each half in its own well
XRF1  cmref   cmref   VDD     VDD    sg13_hv_pmos w=1u l=48u as=0.5p ad=0.5p ps=3u pd=3u
XRF2  VSS     VSS     cmref   cmref  sg13_hv_pmos w=1u l=20u as=0.5p ad=0.5p ps=3u pd=3u

* A copy at eight times the current holds the outputs while the core
* sleeps and brings them to the target within the first frame after
* power-up. Widening cmref's own divider moved the slope error by 7 mV.
XRH1  cmhold  cmhold  VDD     VDD    sg13_hv_pmos w=8u l=48u as=4p ad=4p ps=17u pd=17u
XRH2  VSS     VSS     cmhold  cmhold sg13_hv_pmos w=8u l=20u as=4p ad=4p ps=17u pd=17u

*---------------------------------------------------------------- core sleep
* While the integrator is held in reset, I_ON low cuts the tail and tops
* from VDD and pulls the NMOS cascode gates low. The sinks stay biased by
* the common-mode loop, which stays on, so both sides wake together.
XION  onb     I_ON    VSS     VSS  sg13_hv_nmos w=2u   l=0.45u as=1p    ad=1p    ps=5u   pd=5u
XIOP  onb     I_ON    VDD     VDD  sg13_hv_pmos w=4u   l=0.4u  as=2p    ad=2p    ps=9u   pd=9u

* supply switch, 2 mV at 102 uA, and one of a twelfth under the sense
* tails, so that every copy of pbias keeps its ratio
XSUP  vcore   onb     VDD     VDD  sg13_hv_pmos w=240u l=0.4u ng=15 as=120p ad=120p ps=300u pd=300u
XSRP  vsense  VSS     VDD     VDD  sg13_hv_pmos w=20u  l=0.4u        as=10p  ad=10p  ps=25u  pd=25u

* cascode gates, cut from ncasc while asleep
* Charging ncore at the wake pulled the whole 2 uA ncasc line to 0 V, so
* ncasc carries 1 pF and the pull-down is weak, which keeps the current
* small in the overlap of the switches.
XNCN  ncore   I_ON    ncasc   VSS  sg13_hv_nmos w=1u   l=0.45u as=0.5p  ad=0.5p  ps=3u   pd=3u
XNCP  ncore   onb     ncasc   VDD  sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u   pd=5u
XNCO  ncore   onb     VSS     VSS  sg13_hv_nmos w=0.5u l=4u    as=0.25p ad=0.25p ps=2u pd=2u
XCNC  ncasc   VSS     cap_cmim w=26e-6 l=26e-6

* nodes held while asleep, so that the operating point converges and the
* outputs wait at the common-mode target
XOFV  vcore   I_ON    pbias   VDD  sg13_hv_pmos w=0.5u l=0.4u  as=0.25p ad=0.25p ps=2u pd=2u
XOFT  tail    onb     VCMI    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XOFP  OUTP    onb     cmhold  VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XOFN  OUTN    onb     cmhold  VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

*---------------------------------------------------------------- folded cascode
* 68 uA tail, sixteen units, and a wide pair near weak inversion
XTAIL tail    pbias   vcore   VDD  sg13_hv_pmos w=128u l=2u ng=32 as=64p  ad=64p  ps=160u pd=160u
XINA  foldn   INA     tail    tail sg13_hv_pmos w=480u l=0.5u ng=48 as=240p ad=240p ps=600u pd=600u
XINB  foldp   INB     tail    tail sg13_hv_pmos w=480u l=0.5u ng=48 as=240p ad=240p ps=600u pd=600u

* sinks of 50 uA, set by the common-mode loop
* At balance a sink carries half the tail and one top, twelve units, and
* the sense pairs give their load XLDR one unit. Twelve sink fingers
* against one load finger of the same 3 um then keep every sense pair at
* its centre, where the curvature of the pairs drops out of the output
* common mode. A 4 um load finger left the pairs 30 mV off centre, and the
* common mode then moved 17 mV at 1 V of V_OD.
XSKN  foldn   cmctl   VSS     VSS  sg13_hv_nmos w=36u  l=1u ng=12 as=18p ad=18p ps=44u pd=44u
XSKP  foldp   cmctl   VSS     VSS  sg13_hv_nmos w=36u  l=1u ng=12 as=18p ad=18p ps=44u pd=44u
XCNN  DRN     ncore   foldn   VSS  sg13_hv_nmos w=10u  l=0.5u    as=5p  ad=5p  ps=12u pd=12u
XCNP  DRP     ncore   foldp   VSS  sg13_hv_nmos w=10u  l=0.5u    as=5p  ad=5p  ps=12u pd=12u

* tops of 17 uA, four units, which also bound the output current
XTPN  topn    pbias   vcore   VDD  sg13_hv_pmos w=32u  l=2u ng=8 as=16p ad=16p ps=40u pd=40u
XTPP  topp    pbias   vcore   VDD  sg13_hv_pmos w=32u  l=2u ng=8 as=16p ad=16p ps=40u pd=40u
XCPN  DRN     pcasc   topn    VDD  sg13_hv_pmos w=10u  l=0.5u    as=5p  ad=5p  ps=12u pd=12u
XCPP  DRP     pcasc   topp    VDD  sg13_hv_pmos w=10u  l=0.5u    as=5p  ad=5p  ps=12u pd=12u

* output load for the dominant pole
XCLN  OUTN    VSS     cap_cmim w=18e-6 l=18e-6
XCLP  OUTP    VSS     cap_cmim w=18e-6 l=18e-6

* integrating capacitors, 10 pF each
XCIA  INA     OUTN    cap_cmim w=81.6e-6 l=81.6e-6
XCIB  INB     OUTP    cap_cmim w=81.6e-6 l=81.6e-6

*---------------------------------------------------------------- common-mode feedback
* The loop holds the output common mode minus the input common mode, that
* is the common mode of the two capacitor voltages. A single-sided window
* then leaves the input excursion on both outputs alike, and it drops out
* of V_OD at each hold change.

* one sense pair per output against cmref, half a unit each
XCTA  cmtaila pbias   vsense  VDD      sg13_hv_pmos w=4u l=2u      as=2p   ad=2p   ps=9u  pd=9u
XSAO  cmsense OUTP    cmtaila cmtaila  sg13_hv_pmos w=1u l=4u      as=0.5p ad=0.5p ps=3u  pd=3u
XSAR  cmctl   cmref   cmtaila cmtaila  sg13_hv_pmos w=1u l=4u      as=0.5p ad=0.5p ps=3u  pd=3u
XCTB  cmtailb pbias   vsense  VDD      sg13_hv_pmos w=4u l=2u      as=2p   ad=2p   ps=9u  pd=9u
XSBO  cmsense OUTN    cmtailb cmtailb  sg13_hv_pmos w=1u l=4u      as=0.5p ad=0.5p ps=3u  pd=3u
XSBR  cmctl   cmref   cmtailb cmtailb  sg13_hv_pmos w=1u l=4u      as=0.5p ad=0.5p ps=3u  pd=3u

* one pair per input against VCMI, same gm as the output pairs
XCTC  cmtailc pbias   vsense  VDD      sg13_hv_pmos w=4u l=2u      as=2p   ad=2p   ps=9u  pd=9u
XSCV  cmsense VCMI    cmtailc cmtailc  sg13_hv_pmos w=1u l=4u      as=0.5p ad=0.5p ps=3u  pd=3u
XSCI  cmctl   sensea  cmtailc cmtailc  sg13_hv_pmos w=1u l=4u      as=0.5p ad=0.5p ps=3u  pd=3u
XCTD  cmtaild pbias   vsense  VDD      sg13_hv_pmos w=4u l=2u      as=2p   ad=2p   ps=9u  pd=9u
XSDV  cmsense VCMI    cmtaild cmtaild  sg13_hv_pmos w=1u l=4u      as=0.5p ad=0.5p ps=3u  pd=3u
XSDI  cmctl   senseb  cmtaild cmtaild  sg13_hv_pmos w=1u l=4u      as=0.5p ad=0.5p ps=3u  pd=3u

* cascoded loads of 4 uA, so the sinks copy cmctl at their own drain voltage
XLCS  cmsense ncasc   ldsense VSS      sg13_hv_nmos w=2.2u l=0.5u as=1.1p ad=1.1p ps=5u pd=5u
XLDS  ldsense cmsense VSS     VSS      sg13_hv_nmos w=3u   l=1u   as=1.5p ad=1.5p ps=7u pd=7u
XLCR  cmctl   ncasc   ldctl   VSS      sg13_hv_nmos w=2.2u l=0.5u as=1.1p ad=1.1p ps=5u pd=5u
XLDR  ldctl   cmctl   VSS     VSS      sg13_hv_nmos w=3u   l=1u as=1.5p ad=1.5p ps=7u pd=7u

* Input sensing is on only while one input is held. With both inputs
* floating, as in the gap between the windows, their common mode follows
* the outputs and the loop would have nothing to act on.
XNHP1 nhmid   I_HA    VDD     VDD  sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u pd=5u
XNHP2 holdb   I_HB    nhmid   VDD  sg13_hv_pmos w=2u   l=0.4u  as=1p    ad=1p    ps=5u pd=5u
XNHN1 holdb   I_HA    VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XNHN2 holdb   I_HB    VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XIHN  hold    holdb   VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XIHP  hold    holdb   VDD     VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u pd=3u
XSNA  INA     hold    sensea  VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XSVA  VCMI    holdb   sensea  VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XSNB  INB     hold    senseb  VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XSVB  VCMI    holdb   senseb  VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

*---------------------------------------------------------------- VCMI buffer
* replica of the memory fine transistor at 3 uA, lifted by one follower VGS
XRPS  level   pbuf    VDD     VDD  sg13_hv_pmos w=6u  l=2u as=3p   ad=3p   ps=13u pd=13u
XLVL  level   level   replica VSS  sg13_hv_nmos w=2u  l=1u as=1p   ad=1p   ps=5u pd=5u
XREP  replica replica VSS     VSS  sg13_hv_nmos w=2u  l=2u as=1p   ad=1p   ps=5u pd=5u

* flipped-voltage follower at 6 uA. XFOL is 1.25 times the density ratio
* of XLVL because it runs at a lower drain voltage, which would leave VCMI
* low. XSHN alone sinks the parked memory currents.
XFBS  fvfx    pbuf    VDD     VDD  sg13_hv_pmos w=12u l=2u ng=3 as=6p  ad=6p  ps=15u pd=15u
XFOL  fvfx    level   VCMI    VSS  sg13_hv_nmos w=5u  l=1u      as=2.5p ad=2.5p ps=7u pd=7u
XSHN  VCMI    fvfx    VSS     VSS  sg13_hv_nmos w=1u  l=2u as=0.5p ad=0.5p ps=3u pd=3u
XFCC  fvfx    VSS     cap_cmim w=18e-6 l=18e-6

*---------------------------------------------------------------- phase inverters
XIRN  rstb    I_RST   VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XIRP  rstb    I_RST   VDD     VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u pd=3u
XISN  tsb     I_TS    VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XISP  tsb     I_TS    VDD     VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u pd=3u
XILN  tlb     I_TL    VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XILP  tlb     I_TL    VDD     VDD  sg13_hv_pmos w=1u   l=0.4u  as=0.5p  ad=0.5p  ps=3u pd=3u

*---------------------------------------------------------------- reset and hold switches
XRON  OUTP    I_RST   OUTN    VSS  sg13_hv_nmos w=1u   l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XROP  OUTP    rstb    OUTN    VDD  sg13_hv_pmos w=2u   l=0.4u  as=1p   ad=1p   ps=5u pd=5u
XRIA  INA     I_RST   VCMI    VSS  sg13_hv_nmos w=1u   l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XRIB  INB     I_RST   VCMI    VSS  sg13_hv_nmos w=1u   l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

* hold switches carry the whole window current of the other side
XHA   INA     I_HA    VCMI    VSS  sg13_hv_nmos w=4u   l=0.45u as=2p   ad=2p   ps=9u pd=9u
XHB   INB     I_HB    VCMI    VSS  sg13_hv_nmos w=4u   l=0.45u as=2p   ad=2p   ps=9u pd=9u

*---------------------------------------------------------------- threshold currents
* the copies always flow, into INB or into VCMI
XTS0  IBTS    IBTS    VDD     VDD  sg13_hv_pmos w=1u   l=8u    as=0.5p ad=0.5p ps=3u pd=3u
* The IBTS diode is the column's highest-impedance node. Without this
* capacitor a whole-column run at ff, 3.6 V, -20 C stopped on it.
XCTS  IBTS    VDD     cap_cmim w=10e-6 l=10e-6
XTS1  tscopy  IBTS    VDD     VDD  sg13_hv_pmos w=1u   l=8u    as=0.5p ad=0.5p ps=3u pd=3u
XTSI  tscopy  I_TS    INB     VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XTSV  tscopy  tsb     VCMI    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XTL0  IBTL    IBTL    VDD     VDD  sg13_hv_pmos w=3u   l=4u    as=1.5p ad=1.5p ps=7u pd=7u
XTL1  tlcopy  IBTL    VDD     VDD  sg13_hv_pmos w=3u   l=4u    as=1.5p ad=1.5p ps=7u pd=7u
XTLI  tlcopy  I_TL    INB     VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XTLV  tlcopy  tlb     VCMI    VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
.ends integrator_core
