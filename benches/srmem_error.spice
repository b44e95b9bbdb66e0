srmem_error: memory pair error at 10 uA, CCI driver and integrator load
*----------------------------------------------------------------------
* srmem_error.spice  Memory pair error at 10 uA
*----------------------------------------------------------------------

.include ../cells/srmem_pair.spice
.include ../cells/cci.spice
.include ../cells/integrator.spice
.include ../cells/lvshift.spice

.param tr     = 5n
.param ipix   = 10u
.param ibota  = 4u

*----------------------------------------------------------------------
* Supplies, references and bias currents
*----------------------------------------------------------------------
vsupply vsrc 0 {vdd}
rsupply vsrc VDD 1
vdigit  vdig 0 {vdig}
.include references.spice

ibcci  VDD IBCCI {2.5u}
ribcci VDD IBCCI 100Meg
ibj    VDD IBJ   {3u}
ribj   VDD IBJ   100Meg
ibota  VDD IBOTA {ibota}
ribota VDD IBOTA 100Meg

*----------------------------------------------------------------------
* Pixel and CCI driver
*----------------------------------------------------------------------
ipixel VDD X pwl(0 0 0.3u {ipix})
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

* Each source transition is centred on its clock edge. The level shifter
* delays a falling edge 0.4 to 0.9 ns more than a rising one, so a read
* window is that much longer than nominal, as it is in the column.
.param vhi = {vdig}
.param th  = {tr/2}

* Both memories sample from t = 0, so that Z and every storage gate
* have a DC path at the operating point.
* write S 1.1 to 3.3 us, write D 3.4 to 5.6 us, read D 5.9 to 6.4 us,
* read S 6.8 to 7.3 us
vs_smp   ps_smp   0 pwl(0 {vhi} {0.8u-th} {vhi} {0.8u+th} 0 {1.1u-th} 0 {1.1u+th} {vhi}
+                     {3.3u-th} {vhi} {3.3u+th} 0)
vs_co    ps_co    0 pwl(0 {vhi} {0.7u-th} {vhi} {0.7u+th} 0 {1.1u-th} 0 {1.1u+th} {vhi}
+                     {2.1u-th} {vhi} {2.1u+th} 0)
vs_fi    ps_fi    0 pwl(0 0 {2.2u-th} 0 {2.2u+th} {vhi} {3.2u-th} {vhi} {3.2u+th} 0)
vs_out   ps_out   0 pwl(0 0 {6.8u-th} 0 {6.8u+th} {vhi} {7.3u-th} {vhi} {7.3u+th} 0)
vs_park  ps_park  0 pwl(0 0 {0.9u-th} 0 {0.9u+th} {vhi} {1u-th} {vhi} {1u+th} 0
+                     {3.4u-th} 0 {3.4u+th} {vhi} {6.7u-th} {vhi} {6.7u+th} 0
+                     {7.4u-th} 0 {7.4u+th} {vhi})
vd_smp   pd_smp   0 pwl(0 {vhi} {0.8u-th} {vhi} {0.8u+th} 0 {3.4u-th} 0 {3.4u+th} {vhi}
+                     {5.6u-th} {vhi} {5.6u+th} 0)
vd_co    pd_co    0 pwl(0 {vhi} {0.7u-th} {vhi} {0.7u+th} 0 {3.4u-th} 0 {3.4u+th} {vhi}
+                     {4.4u-th} {vhi} {4.4u+th} 0)
vd_fi    pd_fi    0 pwl(0 0 {4.5u-th} 0 {4.5u+th} {vhi} {5.5u-th} {vhi} {5.5u+th} 0)
vd_out   pd_out   0 pwl(0 0 {5.9u-th} 0 {5.9u+th} {vhi} {6.4u-th} {vhi} {6.4u+th} 0)
vd_park  pd_park  0 pwl(0 0 {0.9u-th} 0 {0.9u+th} {vhi} {3.3u-th} {vhi} {3.3u+th} 0
+                     {5.7u-th} 0 {5.7u+th} {vhi} {5.8u-th} {vhi} {5.8u+th} 0
+                     {6.5u-th} 0 {6.5u+th} {vhi})
vi_rst   pi_rst   0 pwl(0 {vhi} {5.8u-th} {vhi} {5.8u+th} 0 {6.5u-th} 0 {6.5u+th} {vhi}
+                     {6.7u-th} {vhi} {6.7u+th} 0 {7.4u-th} 0 {7.4u+th} {vhi})
vi_ha    pi_ha    0 pwl(0 {vhi} {5.8u-th} {vhi} {5.8u+th} 0 {6.5u-th} 0 {6.5u+th} {vhi})
vi_hb    pi_hb    0 pwl(0 {vhi} {6.7u-th} {vhi} {6.7u+th} 0 {7.4u-th} 0 {7.4u+th} {vhi})
vi_ts    pi_ts    0 0
vi_tl    pi_tl    0 0

* Phases leave the sequencer's gates at VDIG and reach the memories
* through the column's level shifter and the wire across the column.
* Its delay of 1.4 to 3.6 ns stays well inside the margins of the
* measures.
.subckt phase_line VDIG VH SRC LINE
rgate SRC  IN   1k
XDRV  VDIG VH   0 IN LINE lvshift
cwire LINE 0    50f
.ends phase_line

XL1  vdig VDD ps_smp  S_SMP  phase_line
XL2  vdig VDD ps_co   S_CO   phase_line
XL3  vdig VDD ps_fi   S_FI   phase_line
XL4  vdig VDD ps_out  S_OUT  phase_line
XL5  vdig VDD ps_park S_PARK phase_line
XL6  vdig VDD pd_smp  D_SMP  phase_line
XL7  vdig VDD pd_co   D_CO   phase_line
XL8  vdig VDD pd_fi   D_FI   phase_line
XL9  vdig VDD pd_out  D_OUT  phase_line
XL10 vdig VDD pd_park D_PARK phase_line
XL11 vdig VDD pi_rst  I_RST  phase_line
XL12 vdig VDD pi_ha   I_HA   phase_line
XL13 vdig VDD pi_hb   I_HB   phase_line
XL14 vdig VDD pi_ts   I_TS   phase_line
XL15 vdig VDD pi_tl   I_TL   phase_line

*----------------------------------------------------------------------
* Analysis and figures
*----------------------------------------------------------------------

* Start the operating point near the working point, since it failed to
* converge in some runs without this.
.nodeset v(X)={vdd-0.25} v(Z)={vdd-1.2} v(VCMI)=0.85 v(INA)=0.85 v(INB)=0.85

.save i(vins) i(vind) i(vouts) i(voutd)
.tran 2n 7.5u

* stored current just before each fine switch opens
.meas tran stored_s   find i(vins) at={3.2u-th-2n}
.meas tran stored_d   find i(vind) at={5.5u-th-2n}

* read current is the charge of the whole window over its length
.meas tran charge_d   integ i(voutd) from=5.85u to=6.45u
.meas tran charge_s   integ i(vouts) from=6.75u to=7.35u
.meas tran error_d_na param='(charge_d/0.5u-stored_d)*1e9'
.meas tran error_s_na param='(charge_s/0.5u-stored_s)*1e9'
.meas tran error_na   param='max(abs(error_s_na), abs(error_d_na))'

.end
