srmem_pattern: memory pair pattern write and read back, CCI driver and integrator load
*----------------------------------------------------------------------
* srmem_pattern.spice  Memory pair five-current pattern
*----------------------------------------------------------------------

.include ../cells/srmem_pair.spice
.include ../cells/cci.spice
.include ../cells/integrator.spice
.include ../cells/lvshift.spice

.param tr     = 5n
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

* S takes 5, 0, 10, 2.5, 7.5 uA and D the same set one step later
ipixel VDD X pwl(0 0 0.3u 5u 3.35u 5u 3.37u 0u 7.10u 0u 7.12u 0u 9.85u 0u
+ 9.87u 10u 13.60u 10u 13.62u 10u 16.35u 10u 16.37u 2.5u 20.10u 2.5u 20.12u 2.5u
+ 22.85u 2.5u 22.87u 7.5u 26.60u 7.5u 26.62u 7.5u 29.35u 7.5u 29.37u 5u)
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
* cycle of 6.5 us from 1.0 us: write S, write D, read D, read S
vs_smp   ps_smp   0 pwl(0 {vhi} {0.8u-th} {vhi} {0.8u+th} 0 {1.1u-th} 0 {1.1u+th} {vhi}
+                     {3.3u-th} {vhi} {3.3u+th} 0 {7.6u-th} 0 {7.6u+th} {vhi}
+                     {9.8u-th} {vhi} {9.8u+th} 0 {14.1u-th} 0 {14.1u+th} {vhi}
+                     {16.3u-th} {vhi} {16.3u+th} 0 {20.6u-th} 0 {20.6u+th} {vhi}
+                     {22.8u-th} {vhi} {22.8u+th} 0 {27.1u-th} 0 {27.1u+th} {vhi}
+                     {29.3u-th} {vhi} {29.3u+th} 0)
vs_co    ps_co    0 pwl(0 {vhi} {0.7u-th} {vhi} {0.7u+th} 0 {1.1u-th} 0 {1.1u+th} {vhi}
+                     {2.1u-th} {vhi} {2.1u+th} 0 {7.6u-th} 0 {7.6u+th} {vhi}
+                     {8.6u-th} {vhi} {8.6u+th} 0 {14.1u-th} 0 {14.1u+th} {vhi}
+                     {15.1u-th} {vhi} {15.1u+th} 0 {20.6u-th} 0 {20.6u+th} {vhi}
+                     {21.6u-th} {vhi} {21.6u+th} 0 {27.1u-th} 0 {27.1u+th} {vhi}
+                     {28.1u-th} {vhi} {28.1u+th} 0)
vs_fi    ps_fi    0 pwl(0 0 {2.2u-th} 0 {2.2u+th} {vhi} {3.2u-th} {vhi} {3.2u+th} 0
+                     {8.7u-th} 0 {8.7u+th} {vhi} {9.7u-th} {vhi} {9.7u+th} 0
+                     {15.2u-th} 0 {15.2u+th} {vhi} {16.2u-th} {vhi} {16.2u+th} 0
+                     {21.7u-th} 0 {21.7u+th} {vhi} {22.7u-th} {vhi} {22.7u+th} 0
+                     {28.2u-th} 0 {28.2u+th} {vhi} {29.2u-th} {vhi} {29.2u+th} 0)
vs_out   ps_out   0 pwl(0 0 {6.8u-th} 0 {6.8u+th} {vhi} {7.3u-th} {vhi} {7.3u+th} 0
+                     {13.3u-th} 0 {13.3u+th} {vhi} {13.8u-th} {vhi} {13.8u+th} 0
+                     {19.8u-th} 0 {19.8u+th} {vhi} {20.3u-th} {vhi} {20.3u+th} 0
+                     {26.3u-th} 0 {26.3u+th} {vhi} {26.8u-th} {vhi} {26.8u+th} 0
+                     {32.8u-th} 0 {32.8u+th} {vhi} {33.3u-th} {vhi} {33.3u+th} 0)
vs_park  ps_park  0 pwl(0 0 {0.9u-th} 0 {0.9u+th} {vhi} {1u-th} {vhi} {1u+th} 0
+                     {3.4u-th} 0 {3.4u+th} {vhi} {6.7u-th} {vhi} {6.7u+th} 0
+                     {7.4u-th} 0 {7.4u+th} {vhi} {7.5u-th} {vhi} {7.5u+th} 0
+                     {9.9u-th} 0 {9.9u+th} {vhi} {13.2u-th} {vhi} {13.2u+th} 0
+                     {13.9u-th} 0 {13.9u+th} {vhi} {14u-th} {vhi} {14u+th} 0
+                     {16.4u-th} 0 {16.4u+th} {vhi} {19.7u-th} {vhi} {19.7u+th} 0
+                     {20.4u-th} 0 {20.4u+th} {vhi} {20.5u-th} {vhi} {20.5u+th} 0
+                     {22.9u-th} 0 {22.9u+th} {vhi} {26.2u-th} {vhi} {26.2u+th} 0
+                     {26.9u-th} 0 {26.9u+th} {vhi} {27u-th} {vhi} {27u+th} 0
+                     {29.4u-th} 0 {29.4u+th} {vhi} {32.7u-th} {vhi} {32.7u+th} 0
+                     {33.4u-th} 0 {33.4u+th} {vhi})
vd_smp   pd_smp   0 pwl(0 {vhi} {0.8u-th} {vhi} {0.8u+th} 0 {3.4u-th} 0 {3.4u+th} {vhi}
+                     {5.6u-th} {vhi} {5.6u+th} 0 {9.9u-th} 0 {9.9u+th} {vhi}
+                     {12.1u-th} {vhi} {12.1u+th} 0 {16.4u-th} 0 {16.4u+th} {vhi}
+                     {18.6u-th} {vhi} {18.6u+th} 0 {22.9u-th} 0 {22.9u+th} {vhi}
+                     {25.1u-th} {vhi} {25.1u+th} 0 {29.4u-th} 0 {29.4u+th} {vhi}
+                     {31.6u-th} {vhi} {31.6u+th} 0)
vd_co    pd_co    0 pwl(0 {vhi} {0.7u-th} {vhi} {0.7u+th} 0 {3.4u-th} 0 {3.4u+th} {vhi}
+                     {4.4u-th} {vhi} {4.4u+th} 0 {9.9u-th} 0 {9.9u+th} {vhi}
+                     {10.9u-th} {vhi} {10.9u+th} 0 {16.4u-th} 0 {16.4u+th} {vhi}
+                     {17.4u-th} {vhi} {17.4u+th} 0 {22.9u-th} 0 {22.9u+th} {vhi}
+                     {23.9u-th} {vhi} {23.9u+th} 0 {29.4u-th} 0 {29.4u+th} {vhi}
+                     {30.4u-th} {vhi} {30.4u+th} 0)
vd_fi    pd_fi    0 pwl(0 0 {4.5u-th} 0 {4.5u+th} {vhi} {5.5u-th} {vhi} {5.5u+th} 0
+                     {11u-th} 0 {11u+th} {vhi} {12u-th} {vhi} {12u+th} 0
+                     {17.5u-th} 0 {17.5u+th} {vhi} {18.5u-th} {vhi} {18.5u+th} 0
+                     {24u-th} 0 {24u+th} {vhi} {25u-th} {vhi} {25u+th} 0
+                     {30.5u-th} 0 {30.5u+th} {vhi} {31.5u-th} {vhi} {31.5u+th} 0)
vd_out   pd_out   0 pwl(0 0 {5.9u-th} 0 {5.9u+th} {vhi} {6.4u-th} {vhi} {6.4u+th} 0
+                     {12.4u-th} 0 {12.4u+th} {vhi} {12.9u-th} {vhi} {12.9u+th} 0
+                     {18.9u-th} 0 {18.9u+th} {vhi} {19.4u-th} {vhi} {19.4u+th} 0
+                     {25.4u-th} 0 {25.4u+th} {vhi} {25.9u-th} {vhi} {25.9u+th} 0
+                     {31.9u-th} 0 {31.9u+th} {vhi} {32.4u-th} {vhi} {32.4u+th} 0)
vd_park  pd_park  0 pwl(0 0 {0.9u-th} 0 {0.9u+th} {vhi} {3.3u-th} {vhi} {3.3u+th} 0
+                     {5.7u-th} 0 {5.7u+th} {vhi} {5.8u-th} {vhi} {5.8u+th} 0
+                     {6.5u-th} 0 {6.5u+th} {vhi} {9.8u-th} {vhi} {9.8u+th} 0
+                     {12.2u-th} 0 {12.2u+th} {vhi} {12.3u-th} {vhi} {12.3u+th} 0
+                     {13u-th} 0 {13u+th} {vhi} {16.3u-th} {vhi} {16.3u+th} 0
+                     {18.7u-th} 0 {18.7u+th} {vhi} {18.8u-th} {vhi} {18.8u+th} 0
+                     {19.5u-th} 0 {19.5u+th} {vhi} {22.8u-th} {vhi} {22.8u+th} 0
+                     {25.2u-th} 0 {25.2u+th} {vhi} {25.3u-th} {vhi} {25.3u+th} 0
+                     {26u-th} 0 {26u+th} {vhi} {29.3u-th} {vhi} {29.3u+th} 0
+                     {31.7u-th} 0 {31.7u+th} {vhi} {31.8u-th} {vhi} {31.8u+th} 0
+                     {32.5u-th} 0 {32.5u+th} {vhi})
vi_rst   pi_rst   0 pwl(0 {vhi} {5.8u-th} {vhi} {5.8u+th} 0 {6.5u-th} 0 {6.5u+th} {vhi}
+                     {6.7u-th} {vhi} {6.7u+th} 0 {7.4u-th} 0 {7.4u+th} {vhi}
+                     {12.3u-th} {vhi} {12.3u+th} 0 {13u-th} 0 {13u+th} {vhi}
+                     {13.2u-th} {vhi} {13.2u+th} 0 {13.9u-th} 0 {13.9u+th} {vhi}
+                     {18.8u-th} {vhi} {18.8u+th} 0 {19.5u-th} 0 {19.5u+th} {vhi}
+                     {19.7u-th} {vhi} {19.7u+th} 0 {20.4u-th} 0 {20.4u+th} {vhi}
+                     {25.3u-th} {vhi} {25.3u+th} 0 {26u-th} 0 {26u+th} {vhi}
+                     {26.2u-th} {vhi} {26.2u+th} 0 {26.9u-th} 0 {26.9u+th} {vhi}
+                     {31.8u-th} {vhi} {31.8u+th} 0 {32.5u-th} 0 {32.5u+th} {vhi}
+                     {32.7u-th} {vhi} {32.7u+th} 0 {33.4u-th} 0 {33.4u+th} {vhi})
vi_ha    pi_ha    0 pwl(0 {vhi} {5.8u-th} {vhi} {5.8u+th} 0 {6.5u-th} 0 {6.5u+th} {vhi}
+                     {12.3u-th} {vhi} {12.3u+th} 0 {13u-th} 0 {13u+th} {vhi}
+                     {18.8u-th} {vhi} {18.8u+th} 0 {19.5u-th} 0 {19.5u+th} {vhi}
+                     {25.3u-th} {vhi} {25.3u+th} 0 {26u-th} 0 {26u+th} {vhi}
+                     {31.8u-th} {vhi} {31.8u+th} 0 {32.5u-th} 0 {32.5u+th} {vhi})
vi_hb    pi_hb    0 pwl(0 {vhi} {6.7u-th} {vhi} {6.7u+th} 0 {7.4u-th} 0 {7.4u+th} {vhi}
+                     {13.2u-th} {vhi} {13.2u+th} 0 {13.9u-th} 0 {13.9u+th} {vhi}
+                     {19.7u-th} {vhi} {19.7u+th} 0 {20.4u-th} 0 {20.4u+th} {vhi}
+                     {26.2u-th} {vhi} {26.2u+th} 0 {26.9u-th} 0 {26.9u+th} {vhi}
+                     {32.7u-th} {vhi} {32.7u+th} 0 {33.4u-th} 0 {33.4u+th} {vhi})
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
* Steps of up to 10 ns between the phase edges. At 2 ns the largest error
* at tt read 0.2 nA less and the run took twice as long.
.tran 2n 33.4u 0 10n

* stored current just before each fine switch opens, read current as the
* charge of the whole window over its length
.meas tran stored_s1  find  i(vins)  at={3.2u-th-2n}
.meas tran stored_d1  find  i(vind)  at={5.5u-th-2n}
.meas tran charge_d1  integ i(voutd) from=5.85u to=6.45u
.meas tran charge_s1  integ i(vouts) from=6.75u to=7.35u
.meas tran stored_s2  find  i(vins)  at={9.7u-th-2n}
.meas tran stored_d2  find  i(vind)  at={12.0u-th-2n}
.meas tran charge_d2  integ i(voutd) from=12.35u to=12.95u
.meas tran charge_s2  integ i(vouts) from=13.25u to=13.85u
.meas tran stored_s3  find  i(vins)  at={16.2u-th-2n}
.meas tran stored_d3  find  i(vind)  at={18.5u-th-2n}
.meas tran charge_d3  integ i(voutd) from=18.85u to=19.45u
.meas tran charge_s3  integ i(vouts) from=19.75u to=20.35u
.meas tran stored_s4  find  i(vins)  at={22.7u-th-2n}
.meas tran stored_d4  find  i(vind)  at={25.0u-th-2n}
.meas tran charge_d4  integ i(voutd) from=25.35u to=25.95u
.meas tran charge_s4  integ i(vouts) from=26.25u to=26.85u
.meas tran stored_s5  find  i(vins)  at={29.2u-th-2n}
.meas tran stored_d5  find  i(vind)  at={31.5u-th-2n}
.meas tran charge_d5  integ i(voutd) from=31.85u to=32.45u
.meas tran charge_s5  integ i(vouts) from=32.75u to=33.35u
.meas tran error_s1_na param='(charge_s1/0.5u-stored_s1)*1e9'
.meas tran error_d1_na param='(charge_d1/0.5u-stored_d1)*1e9'
.meas tran error_s2_na param='(charge_s2/0.5u-stored_s2)*1e9'
.meas tran error_d2_na param='(charge_d2/0.5u-stored_d2)*1e9'
.meas tran error_s3_na param='(charge_s3/0.5u-stored_s3)*1e9'
.meas tran error_d3_na param='(charge_d3/0.5u-stored_d3)*1e9'
.meas tran error_s4_na param='(charge_s4/0.5u-stored_s4)*1e9'
.meas tran error_d4_na param='(charge_d4/0.5u-stored_d4)*1e9'
.meas tran error_s5_na param='(charge_s5/0.5u-stored_s5)*1e9'
.meas tran error_d5_na param='(charge_d5/0.5u-stored_d5)*1e9'
.meas tran worst_1_na param='max(max(abs(error_s1_na), abs(error_d1_na)), max(abs(error_s2_na), abs(error_d2_na)))'
.meas tran worst_2_na param='max(max(abs(error_s3_na), abs(error_d3_na)), max(abs(error_s4_na), abs(error_d4_na)))'
.meas tran worst_3_na param='max(abs(error_s5_na), abs(error_d5_na))'
.meas tran max_error_na param='max(max(worst_1_na, worst_2_na), worst_3_na)'

.end
