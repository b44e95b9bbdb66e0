*----------------------------------------------------------------------
* column_rig.spice  Whole-column testbench around the column top
*----------------------------------------------------------------------
.include ../cells/column.spice
.include ../cells/pixel.spice
.include ../cells/testmirror.spice
.include ../cells/cci.spice
.include ../cells/srmem_pair.spice
.include ../cells/integrator.spice
.include ../cells/comparator.spice
.include ../cells/lvshift.spice
.include ../cells/rstslew.spice
.include ../cells/dnshift.spice

* ---------------------------------------------------------------- plan
* Frame 1 starts at the first rising clock edge, 100 ns after the reset
* release at 0.401 us (t0), and frame 2, the judged one, one frame period
* later (t1).
.param t0      = 0.501u
.param frame   = 25.3u
.param t1      = {t0 + frame}
.param tswitch = 15u

* ---------------------------------------------------------------- supplies and references
* Every supply, reference and bias ramps up from zero, as at power-up,
* so the operating point is the trivial one with the circuit off.
VDD   vdd    0 pwl(0 0 50n 0 250n {vdd})
VDIG  vdig   0 pwl(0 0 50n 0 250n {vdig})
.include references.spice

* ---------------------------------------------------------------- bias currents
IBCCI vdd  ibcci pwl(0 0 50n 0 250n 2.5u)
IBJ   vdd  ibj   pwl(0 0 50n 0 250n 3u)
IBOTA vdd  ibota pwl(0 0 50n 0 250n {ibota})
RBCCI ibcci 0 100Meg
RBJ   ibj   0 100Meg
RBOTA ibota 0 100Meg

* ---------------------------------------------------------------- pixel and test current
* ITEST is 10 uA in frame 1, which is a test frame in column_flag and
* column_test. As the first frame after reset it is odd and so checks
* memory S. Frame 2 takes iph or itest.
XPIX  vdd pd rstg vrst selb bus pixel
IPH   vdd pd pwl(0 0 50n 0 250n {iph})
CBUS  bus 0 2p
* ITEST changes 5 us into frame 2, after the last mirror use of frame 1
* (its reset slot ends 25.2 us into frame 1) and before the first of frame 2.
IITEST itest 0 pwl(0 0 50n 0 250n 10u {t1 + 5u} 10u {t1 + 5u + 10n} {itest})
CITEST itest 0 1p

* ---------------------------------------------------------------- column
XCOL vdd 0 vdig vrst vlog vy ibcci ibj ibota ibts ibtl itest
+ bus rstg selb dro ina outp outn flag
+ p_rstg p_selb p_tselb p_s_smp p_s_co p_s_fi p_s_out p_s_park
+ p_d_smp p_d_co p_d_fi p_d_out p_d_park p_i_rst p_i_ha p_i_hb p_i_ts p_i_tl p_latch p_i_on
+ column
VDRO dro ina 0

* ---------------------------------------------------------------- sequencer
* The clock is a gated digital ring, so its edges fall on exact times and
* add no analog time points. An analog-controlled d_osc placed its edges
* on the analog time grid, and the cosimulation then fell behind.
ACLK  [rstn clk] clk clockring
.model clockring d_nand rise_delay=50n fall_delay=50n

VRSTN rstn_a 0 pwl(0 0 0.4u 0 0.402u {vdig})
VTEST test_a 0 pwl(0 {test1 * vdig} {tswitch} {test1 * vdig} {tswitch + 2n} {test2 * vdig})
AIN   [rstn_a test_a] [rstn test] digital_in
.model digital_in adc_bridge in_low={vdig / 2} in_high={vdig / 2} rise_delay=1n fall_delay=1n
* FLAG arrives at VDIG levels and loads the sequencer like the input of a
* unit inverter of the kit's standard cells (sg13g2_inv_1 sizes).
XLDN flag_l flag 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XLDP flag_l flag vdig vdig sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
CWFL flag 0 20f
AFLAG [flag] [flag_d] flag_in
.model flag_in adc_bridge in_low={vdig / 2} in_high={vdig / 2} rise_delay=1n fall_delay=1n

* d_cosim takes vector bits from the most significant down
ASEQ [flag_d test rstn clk]
+ [n32 n31 n30 n29 n28 n27 n26 n25 n24 n23 n22 n21 seq_i_on
+  seq_mode seq_latch seq_i_tl seq_i_ts seq_i_hb seq_i_ha seq_i_rst seq_d_park seq_d_out seq_d_fi seq_d_co seq_d_smp
+  seq_s_park seq_s_out seq_s_fi seq_s_co seq_s_smp seq_tselb seq_selb seq_rstg] sequencer
* Outputs leave 30 ns after their clock edge, longer than the largest
* analog step. A shorter delay made d_cosim cut accepted steps short, and
* ngspice then stepped back behind the cosimulation's own time.
.model sequencer d_cosim simulation="$ROOT/build/seq/seq_cosim.so" delay=30n

* Sequencer outputs at VDIG, through the output resistance of a small gate
AOUT [seq_rstg seq_selb seq_tselb seq_s_smp seq_s_co seq_s_fi seq_s_out seq_s_park seq_d_smp seq_d_co seq_d_fi seq_d_out seq_d_park
+     seq_i_rst seq_i_ha seq_i_hb seq_i_ts seq_i_tl seq_latch seq_mode seq_i_on]
+    [q_rstg q_selb q_tselb q_s_smp q_s_co q_s_fi q_s_out q_s_park q_d_smp q_d_co q_d_fi q_d_out q_d_park
+     q_i_rst q_i_ha q_i_hb q_i_ts q_i_tl q_latch mode_a q_i_on] digital_out
.model digital_out dac_bridge out_low=0 out_high={vdig} t_rise=5n t_fall=5n
RQRSTG  q_rstg   p_rstg   1k
RQSELB  q_selb   p_selb   1k
RQTSEL  q_tselb  p_tselb  1k
RQSSMP  q_s_smp  p_s_smp  1k
RQSCO   q_s_co   p_s_co   1k
RQSFI   q_s_fi   p_s_fi   1k
RQSOUT  q_s_out  p_s_out  1k
RQSPRK  q_s_park p_s_park 1k
RQDSMP  q_d_smp  p_d_smp  1k
RQDCO   q_d_co   p_d_co   1k
RQDFI   q_d_fi   p_d_fi   1k
RQDOUT  q_d_out  p_d_out  1k
RQDPRK  q_d_park p_d_park 1k
RQIRST  q_i_rst  p_i_rst  1k
RQIHA   q_i_ha   p_i_ha   1k
RQIHB   q_i_hb   p_i_hb   1k
RQITS   q_i_ts   p_i_ts   1k
RQITL   q_i_tl   p_i_tl   1k
RQLAT   q_latch  p_latch  1k
RQION   q_i_on   p_i_on   1k

* ---------------------------------------------------------------- simulator
* Whole-column runs take KLU, a relative tolerance of 3e-4 and a truncation
* tolerance of 2, in place of the 1e-4 of the block benches and the 1 that
* ngspice forces on any deck with XSPICE devices. At a truncation tolerance
* of 3 a column_test run at tt took 52 in place of 76 CPU-s and its offsets
* moved by less than 0.1 nA, but a crossing run stopped with "timestep too
* small" at the photodiode junction (ff, 3.6 V, -20 C, 50 nA), as did a
* relative tolerance of 5e-4 in 3 of 57 CI runs and the trapezoidal rule
* at ss_cold.
.options klu reltol=3e-4
.control
set xtrtol=2
.endc

* simulated time and solver counts of the run, for the CPU record
* acct prints the iterations and the accepted and rejected time points,
* which do not move with the speed of the machine.
.options acct
.meas tran simulated_us max par('1e6 * time')
