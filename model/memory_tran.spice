model memory_tran: memory pair transfer against stored current, integrator windows, pixel pedestal
*----------------------------------------------------------------------
* memory_tran.spice  Memory pair, integrator and pixel release
*----------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../benches/references.spice

.param tr    = 5n
.param th    = {tr/2}
.param vhi   = {vdd}
.param ibota = 4u

* bus currents of the cycles, which the model script sets
.param ib    = 10u
.param ia0   = 10u
.param ia1   = 8.333u
.param ia2   = 6.667u
.param ia3   = 5u
.param ia4   = 3.333u
.param ia5   = 1.667u
.param ia6   = 0

*----------------------------------------------------------------------
* Supplies and bias currents
*----------------------------------------------------------------------
vsupply vsrc 0 {vdd}
rsupply vsrc VDD 1
VDIG    vdig 0 {vdig}

ibcci  VDD IBCCI {2.5u}
ribcci VDD IBCCI 100Meg
ibj    VDD IBJ   {3u}
ribj   VDD IBJ   100Meg
ibota  VDD IBOTA {ibota}
ribota VDD IBOTA 100Meg

*----------------------------------------------------------------------
* Conveyor driver
*----------------------------------------------------------------------
* Each cycle of 5 us from 1 us takes ia into memory S and then ib, less
* the copy in S, into memory D, so the seven cycles store seven currents
* from 0 to 10 uA in each memory.
ipixel VDD X pwl(0 {ia0} 1u {ia0}
+ {3.4u-th}  {ia0} {3.4u+th}  {ib} {6.0u-th}  {ib} {6.0u+th}  {ia1}
+ {8.4u-th}  {ia1} {8.4u+th}  {ib} {11.0u-th} {ib} {11.0u+th} {ia2}
+ {13.4u-th} {ia2} {13.4u+th} {ib} {16.0u-th} {ib} {16.0u+th} {ia3}
+ {18.4u-th} {ia3} {18.4u+th} {ib} {21.0u-th} {ib} {21.0u+th} {ia4}
+ {23.4u-th} {ia4} {23.4u+th} {ib} {26.0u-th} {ib} {26.0u+th} {ia5}
+ {28.4u-th} {ia5} {28.4u+th} {ib} {31.0u-th} {ib} {31.0u+th} {ia6}
+ {33.4u-th} {ia6} {33.4u+th} {ib})
rpixel VDD X 100Meg
cbus   X 0 2p
XCCI VDD 0 X vy Z IBCCI cci

*----------------------------------------------------------------------
* Memory pair
*----------------------------------------------------------------------
vins IN_S Z 0
vind IN_D Z 0
cwz  Z 0 100f
XMEM VDD 0 IN_S OUT_S IN_D OUT_D VCMI IBJ
+ S_SMP S_CO S_FI S_OUT S_PARK D_SMP D_CO D_FI D_OUT D_PARK srmem_pair

*----------------------------------------------------------------------
* Integrator load
*----------------------------------------------------------------------
voutd OUT_D INA 0
vouts OUT_S INB 0
cwina  INA  0 50f
cwinb  INB  0 50f
cwvcmi VCMI 0 100f
XINT VDD 0 INA INB OUTP OUTN VCMI IBOTA IBTS IBTL
+ I_RST I_HA I_HB I_TS I_TL VDD integrator

*----------------------------------------------------------------------
* Phases
*----------------------------------------------------------------------
* Both memories sample until 0.9 us, so that every storage gate has a DC
* path at the operating point. The cycle from 1 us then repeats, in us
* from its start:
*   S write       0.1 to 2.3  (coarse to 1.1, fine 1.2 to 2.2)
*   restore       2.7 to 4.9  (S back into Z, D coarse to 3.7, fine 3.8 to 4.8)
*   D into INA    6.9 to 7.4  (integrator free 6.8 to 7.5), in the next cycle
*   threshold     0.2 to 0.7  (INB free 0.1 to 0.8, IBTS in cycle 0, IBTL in cycle 1,
*                             nothing in cycle 2)
* D is read 2.1 us after its fine phase, close to the 2.4 us that the
* column holds it before its output window, because the hold moves the
* memory's bow.
* A park opens one period before a use and closes one period after it.
* Every pattern holds one value at 1 us and 6 us, the ends of the part
* that repeats.
vs_smp  ps_smp  0 pwl(0 {vhi} {0.9u-th} {vhi} {0.9u+th} 0
+ 1u 0 {1.1u-th} 0 {1.1u+th} {vhi} {3.3u-th} {vhi} {3.3u+th} 0
+ {3.7u-th} 0 {3.7u+th} {vhi} {5.9u-th} {vhi} {5.9u+th} 0 6u 0) r=1u
vs_co   ps_co   0 pwl(0 {vhi} {0.9u-th} {vhi} {0.9u+th} 0
+ 1u 0 {1.1u-th} 0 {1.1u+th} {vhi} {2.1u-th} {vhi} {2.1u+th} 0 6u 0) r=1u
vs_fi   ps_fi   0 pwl(0 0
+ 1u 0 {2.2u-th} 0 {2.2u+th} {vhi} {3.2u-th} {vhi} {3.2u+th} 0 6u 0) r=1u
vs_out  ps_out  0 0
vs_park ps_park 0 pwl(0 0
+ 1u 0 {3.4u-th} 0 {3.4u+th} {vhi} {3.6u-th} {vhi} {3.6u+th} 0 6u 0) r=1u
vd_smp  pd_smp  0 pwl(0 {vhi} {0.9u-th} {vhi} {0.9u+th} 0
+ 1u 0 {3.7u-th} 0 {3.7u+th} {vhi} {5.9u-th} {vhi} {5.9u+th} 0 6u 0) r=1u
vd_co   pd_co   0 pwl(0 {vhi} {0.9u-th} {vhi} {0.9u+th} 0
+ 1u 0 {3.7u-th} 0 {3.7u+th} {vhi} {4.7u-th} {vhi} {4.7u+th} 0 6u 0) r=1u
vd_fi   pd_fi   0 pwl(0 0
+ 1u 0 {4.8u-th} 0 {4.8u+th} {vhi} {5.8u-th} {vhi} {5.8u+th} 0 6u 0) r=1u
vd_out  pd_out  0 pwl(0 0
+ 1u 0 {2.9u-th} 0 {2.9u+th} {vhi} {3.4u-th} {vhi} {3.4u+th} 0 6u 0) r=1u
vd_park pd_park 0 pwl(0 0 0.95u 0
+ 1u {vhi} {2.8u-th} {vhi} {2.8u+th} 0 {3.5u-th} 0 {3.5u+th} {vhi} {3.6u-th} {vhi} {3.6u+th} 0
+ 5.95u 0 6u {vhi}) r=1u
vi_rst  pi_rst  0 pwl(0 {vhi}
+ 1u {vhi} {1.1u-th} {vhi} {1.1u+th} 0 {1.8u-th} 0 {1.8u+th} {vhi}
+ {2.8u-th} {vhi} {2.8u+th} 0 {3.5u-th} 0 {3.5u+th} {vhi} 6u {vhi}) r=1u
vi_ha   pi_ha   0 pwl(0 {vhi}
+ 1u {vhi} {2.8u-th} {vhi} {2.8u+th} 0 {3.5u-th} 0 {3.5u+th} {vhi} 6u {vhi}) r=1u
vi_hb   pi_hb   0 pwl(0 {vhi}
+ 1u {vhi} {1.1u-th} {vhi} {1.1u+th} 0 {1.8u-th} 0 {1.8u+th} {vhi} 6u {vhi}) r=1u
vi_ts   pi_ts   0 pwl(0 0 {1.2u-th} 0 {1.2u+th} {vhi} {1.7u-th} {vhi} {1.7u+th} 0)
vi_tl   pi_tl   0 pwl(0 0 {6.2u-th} 0 {6.2u+th} {vhi} {6.7u-th} {vhi} {6.7u+th} 0)

* level-shifter source impedance and phase-line wire load
.subckt phase_line SRC LINE
rdrive SRC  LINE 200
cwire  LINE 0    50f
.ends phase_line

XL1  ps_smp  S_SMP  phase_line
XL2  ps_co   S_CO   phase_line
XL3  ps_fi   S_FI   phase_line
XL4  ps_out  S_OUT  phase_line
XL5  ps_park S_PARK phase_line
XL6  pd_smp  D_SMP  phase_line
XL7  pd_co   D_CO   phase_line
XL8  pd_fi   D_FI   phase_line
XL9  pd_out  D_OUT  phase_line
XL10 pd_park D_PARK phase_line
XL11 pi_rst  I_RST  phase_line
XL12 pi_ha   I_HA   phase_line
XL13 pi_hb   I_HB   phase_line
XL14 pi_ts   I_TS   phase_line
XL15 pi_tl   I_TL   phase_line

*----------------------------------------------------------------------
* Dark pixel through a short frame
*----------------------------------------------------------------------
* Reset released at 1.5 us, samples with the select on 2.5 to 4.6 and 5.5
* to 7.6 us, reset again from 7.7 us and read 8.0 to 10.2 us. Z goes into
* a PMOS diode of the memory's coarse size, as in the pixel benches.
* The release goes through rstslew, as in the column.
XPIX  VDD pd rstg vrst selb bus pixel
VBUS  bus xp 0
CBUSP xp 0 2p
RYP   vy_s vyp 100
ibccp VDD ibccp {2.5u}
rbccp ibccp 0 100Meg
XCCP  VDD 0 xp vyp zp ibccp cci
XLOAD zp zp VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

VQRSTG q_rstg 0 pwl(0 0 {1.5u} 0 {1.5u + tr} {vdig} {7.7u} {vdig} {7.7u + tr} 0)
VQSELB q_selb 0 pwl(0 {vdig}
+ {2.5u} {vdig} {2.5u + tr} 0 {4.6u} 0 {4.6u + tr} {vdig}
+ {5.5u} {vdig} {5.5u + tr} 0 {7.6u} 0 {7.6u + tr} {vdig}
+ {8.0u} {vdig} {8.0u + tr} 0 {10.2u} 0 {10.2u + tr} {vdig})
RQRSTG q_rstg p_rstg 1k
RQSELB q_selb p_selb 1k
XLRSTG vdig vlog 0 p_rstg rstg_d lvshift
XSRSTG vlog 0 rstg_d rstg rstslew
XLSELB vdig VDD  0 p_selb selb lvshift
CWRSTG rstg 0 50f
CWSELB selb 0 50f

*----------------------------------------------------------------------
* Analysis
*----------------------------------------------------------------------
.nodeset v(X)={vdd-0.25} v(Z)={vdd-1.2} v(VCMI)=0.85 v(INA)=0.85 v(INB)=0.85
.save i(vins) i(vind) i(vouts) i(voutd) i(VBUS) v(X) v(INA) v(INB) v(VCMI) v(OUTP) v(OUTN) v(pd)
.save v(xmem.n_s) v(xmem.n_d) v(xmem.gp_s) v(xmem.gn_s) v(xmem.gp_d) v(xmem.gn_d)
.tran 20n 38.6u

*----------------------------------------------------------------------
* Figures of each cycle
*----------------------------------------------------------------------
.include memory_tran_measures.spice

* pixel: PD and bus current at the end of the second sample and of the reset read
.meas tran pd_held   find v(pd) at=1.45u
.meas tran pd_free   find v(pd) at=2.4u
.meas tran pd_sample find v(pd) at=7.58u
.meas tran bus_s     avg i(VBUS) from=7.4u  to=7.58u
.meas tran bus_r     avg i(VBUS) from=10.0u to=10.18u

.end
