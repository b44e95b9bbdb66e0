column_signals: known waveforms on the node names of the column rig
*----------------------------------------------------------------------
* column_signals.spice  Known answers for the column measures
*----------------------------------------------------------------------
.param t0 = 0
.param t1 = 1u
.param frame = 25.3u
.param vdig = 1.2
.param itest = 1u
.param expect_log = 1
.param mode_level = 1.2
.param idro = 7u
.param ina_peak = 12m
.param ina_dip = -25m
.param inb_peak = 4m
.param inb_dip = -3m

* supplies, each with a known load
VDD   vdd    0 3.3
ILDD  vdd    0 100u
VDIG  vdig   0 1.2
ILDG  vdig   0 10u
VYS   vy_s   0 3.05
ILDY  vy_s   0 5u
VRSTF vrstf_s 0 3.3
ILDR  vrstf_s 0 4.5u
VLOGS vlog_s 0 1.6
ILDL  vlog_s 0 2u

* integrator outputs, +40 mV at the slope decision, -70 mV at the level
* decision and +55 mV after the output window
.param vod_slope = 40m
.param vod_level = -70m
.param vod_output = 55m
VOUTN outn 0 1.2
VOUTP outp 0 pwl(0 1.2 {t1 + 21.3u} 1.2 {t1 + 21.4u} {1.2 + vod_slope} {t1 + 21.6u} {1.2 + vod_slope}
+ {t1 + 21.7u} 1.2 {t1 + 26.5u} 1.2 {t1 + 26.6u} {1.2 + vod_level} {t1 + 26.8u} {1.2 + vod_level} {t1 + 26.9u} 1.2
+ {t1 + 27.5u} 1.2 {t1 + 27.6u} {1.2 + vod_output} {t1 + 27.8u} {1.2 + vod_output} {t1 + 27.9u} 1.2)

* mode flag from the sequencer
VMODE mode_a 0 pwl(0 0 {t1 + 26.8u} 0 {t1 + 26.81u} {mode_level})

* delta-reset output current
IDRO 0 dro {idro}
VDRO dro ina_meter 0
RDRO ina_meter 0 1k

* photodiode 3 mV above VRST at the end of reset
VRST vrst 0 1.6
VPD  pd   0 pwl(0 1.7 {t1 + 25u} 1.7 {t1 + 25.2u} 1.603)

* integrator inputs around VCMI
.subckt rigcolumn ina
VCMI vcmi 0 0.9
VINB inb 0 pwl(0 0.9 {t1 + 25.7u} 0.9 {t1 + 25.8u} {0.9 + inb_peak} {t1 + 25.9u} 0.9 {t1 + 27.2u} 0.9 {t1 + 27.3u} {0.9 + inb_dip} {t1 + 27.4u} 0.9)
.ends rigcolumn
XCOL ina rigcolumn
* a spike outside every window, which the excursion must ignore
VINA ina 0 pwl(0 0.9 {t1 + 20.4u} 0.9 {t1 + 20.5u} {0.9 + ina_peak} {t1 + 20.6u} 0.9 {t1 + 21.1u} 0.9 {t1 + 21.2u} {0.9 + ina_dip}
+ {t1 + 21.3u} 0.9 {t1 + 22u} 0.9 {t1 + 22.1u} 1.4 {t1 + 22.2u} 0.9)

.tran 20n {t1 + 28.2u}
.include ../../benches/column_flag_measures.spice
.include ../../benches/column_test_measures.spice
.include ../../benches/column_check_measures.spice
.end
