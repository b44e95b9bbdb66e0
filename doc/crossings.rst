Corner crossings
================

This file is written by ``make crossings`` (scripts/crossings.py) and is
not edited by hand. It was made at commit 2f3f98a on 2026-12-24. Each block's shortest
bench was run once at each crossing below, outside CI, and every figure and
row verdict that signoff printed is kept here, misses included. The rows are
judged against the specification's limits. ``signoff sim`` judges every row
of a bench on every run it made, also at light levels and corners that the
row does not name, so a verdict below may concern a run outside its row
(full_scale at 30 pA, the crossing rows away from their levels, the power
rows away from tt). The design notes discuss the misses that apply.

The following table gives the crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature and passives
   * - ss_hot_3v0
     - ss, 3.0 V, 85 C, passives wcs
   * - ff_cold_3v6
     - ff, 3.6 V, -20 C, passives bcs
   * - ff_hot_3v0
     - ff, 3.0 V, 85 C, passives bcs
   * - ss_cold_bcs
     - ss, 3.0 V, -20 C, passives bcs
   * - ff_hot_wcs
     - ff, 3.6 V, 85 C, passives wcs

pixel, pixel_pedestal
---------------------

Run: ``signoff sim crossings/crossings.toml pixel_pedestal --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/pixel_pedestal``

Netlists, as signoff names them: Schematic of vlogref, vrstref, lvshift, rstslew, pixel and 1 more. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: pd_held=0.97537, pd_free=1.0281, release_step_mv=52.729, is=1.0022e-05, ir=1.0234e-05, pedestal_ua=0.21142
   ff_cold_3v6: pd_held=2.0735, pd_free=2.1068, release_step_mv=33.31, is=1.0539e-05, ir=1.0736e-05, pedestal_ua=0.19727
   ff_hot_3v0: pd_held=1.254, pd_free=1.3022, release_step_mv=48.23, is=1.0114e-05, ir=1.0354e-05, pedestal_ua=0.24048
   ss_cold_bcs: pd_held=1.2817, pd_free=1.3131, release_step_mv=31.435, is=1.0225e-05, ir=1.0367e-05, pedestal_ua=0.14152
   ff_hot_wcs: pd_held=1.8342, pd_free=1.8854, release_step_mv=51.213, is=1.0348e-05, ir=1.0617e-05, pedestal_ua=0.26864

Rows:

::

   pedestal, met on the schematic: 0.268643 uA (at most 0.5) at ff_hot_wcs; 5 values from 0.14152 to 0.26864

pixel, pixel_log
----------------

Run: ``signoff sim crossings/crossings.toml pixel_log --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/pixel_log``

Netlists, as signoff names them: Schematic of vlogref, vrstref, lvshift, rstslew, pixel and 1 more. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: error1=6.7311e-05, error2=0.00067174, error3=0.0066452, reset_error_mv=6.6452, is1=2.9853e-06, is2=1.9946e-06, is3=1.0176e-06, ir1=1.0313e-05, ir2=1.0308e-05, ir3=1.0256e-05, idr_5n_ua=7.3279, idr_50n_ua=8.3137, idr_500n_ua=9.238, log_step_ua=0.92433
   ff_cold_3v6: error1=1.2242e-05, error2=0.00012231, error3=0.0012228, reset_error_mv=1.2228, is1=2.99e-06, is2=2.0043e-06, is3=1.0189e-06, ir1=1.0835e-05, ir2=1.0834e-05, ir3=1.0816e-05, idr_5n_ua=7.8454, idr_50n_ua=8.8294, idr_500n_ua=9.7973, log_step_ua=0.96794
   ff_hot_3v0: error1=2.7857e-05, error2=0.00027828, error3=0.0027793, reset_error_mv=2.7793, is1=3.108e-06, is2=2.0443e-06, is3=1.026e-06, ir1=1.0445e-05, ir2=1.0442e-05, ir3=1.0417e-05, idr_5n_ua=7.337, idr_50n_ua=8.3982, idr_500n_ua=9.3913, log_step_ua=0.99306
   ss_cold_bcs: error1=3.3408e-05, error2=0.00033372, error3=0.003332, reset_error_mv=3.332, is1=2.8757e-06, is2=1.949e-06, is3=9.9941e-07, ir1=1.0458e-05, ir2=1.0455e-05, ir3=1.0421e-05, idr_5n_ua=7.5826, idr_50n_ua=8.5058, idr_500n_ua=9.4212, log_step_ua=0.91533
   ff_hot_wcs: error1=1.7113e-05, error2=0.00017096, error3=0.0017088, reset_error_mv=1.7088, is1=3.1274e-06, is2=2.0586e-06, is3=1.0356e-06, ir1=1.0713e-05, ir2=1.0711e-05, ir3=1.0695e-05, idr_5n_ua=7.5855, idr_50n_ua=8.6526, idr_500n_ua=9.6591, log_step_ua=1.0065

Rows:

::

   log_step, met on the schematic: 0.915333 uA (at least 0.2) at ss_cold_bcs; 5 values from 0.91533 to 1.0065

pixel, pixel_transfer
---------------------

Run: ``signoff sim crossings/crossings.toml pixel_transfer --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/pixel_transfer``

Netlists, as signoff names them: Schematic of vlogref, vrstref, lvshift, rstslew, pixel and 1 more. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: is1=1.0206e-05, ir1=1.0496e-05, idr_10p_ua=0.28971, is2=1.0127e-05, ir2=1.0496e-05, idr_30p_ua=0.36875, is3=9.846e-06, ir3=1.0496e-05, idr_100p_ua=0.64982, is4=9.4323e-06, ir4=1.0496e-05, idr_200p_ua=1.0635, is5=9.0041e-06, ir5=1.0496e-05, idr_300p_ua=1.4917, is6=8.5608e-06, ir6=1.0496e-05, idr_400p_ua=1.935, is7=8.1023e-06, ir7=1.0496e-05, idr_500p_ua=2.3935, is8=7.1385e-06, ir8=1.0496e-05, idr_700p_ua=3.3573, is9=5.5831e-06, ir9=1.0496e-05, idr_1n_ua=4.9126, is10=3.2143e-06, ir10=1.0495e-05, idr_3n_ua=7.281 and 19 more
   ff_cold_3v6: is1=1.0791e-05, ir1=1.1103e-05, idr_10p_ua=0.31117, is2=1.0615e-05, ir2=1.1103e-05, idr_30p_ua=0.48722, is3=9.9913e-06, ir3=1.1103e-05, idr_100p_ua=1.1113, is4=9.0785e-06, ir4=1.1103e-05, idr_200p_ua=2.0241, is5=8.1419e-06, ir5=1.1103e-05, idr_300p_ua=2.9607, is6=7.1847e-06, ir6=1.1103e-05, idr_400p_ua=3.9179, is7=6.2162e-06, ir7=1.1103e-05, idr_500p_ua=4.8864, is8=4.4671e-06, ir8=1.1103e-05, idr_700p_ua=6.6355, is9=3.7684e-06, ir9=1.1103e-05, idr_1n_ua=7.3342, is10=3.222e-06, ir10=1.1102e-05, idr_3n_ua=7.8805 and 19 more
   ff_hot_3v0: is1=1.0347e-05, ir1=1.0681e-05, idr_10p_ua=0.33438, is2=1.0239e-05, ir2=1.0681e-05, idr_30p_ua=0.44186, is3=9.8593e-06, ir3=1.0681e-05, idr_100p_ua=0.82176, is4=9.3064e-06, ir4=1.0681e-05, idr_200p_ua=1.3746, is5=8.7415e-06, ir5=1.0681e-05, idr_300p_ua=1.9395, is6=8.1646e-06, ir6=1.0681e-05, idr_400p_ua=2.5164, is7=7.5761e-06, ir7=1.0681e-05, idr_500p_ua=3.105, is8=6.3687e-06, ir8=1.0681e-05, idr_700p_ua=4.3123, is9=4.6232e-06, ir9=1.0681e-05, idr_1n_ua=6.0577, is10=3.3578e-06, ir10=1.0681e-05, idr_3n_ua=7.3231 and 19 more
   ss_cold_bcs: is1=1.0448e-05, ir1=1.0702e-05, idr_10p_ua=0.25413, is2=1.031e-05, ir2=1.0702e-05, idr_30p_ua=0.39221, is3=9.8167e-06, ir3=1.0702e-05, idr_100p_ua=0.88575, is4=9.0835e-06, ir4=1.0702e-05, idr_200p_ua=1.619, is5=8.3168e-06, ir5=1.0702e-05, idr_300p_ua=2.3857, is6=7.5169e-06, ir6=1.0702e-05, idr_400p_ua=3.1856, is7=6.686e-06, ir7=1.0702e-05, idr_500p_ua=4.0164, is8=4.978e-06, ir8=1.0702e-05, idr_700p_ua=5.7244, is9=3.6136e-06, ir9=1.0702e-05, idr_1n_ua=7.0888, is10=3.0908e-06, ir10=1.0702e-05, idr_3n_ua=7.6115 and 19 more
   ff_hot_wcs: is1=1.06e-05, ir1=1.096e-05, idr_10p_ua=0.35964, is2=1.0494e-05, ir2=1.096e-05, idr_30p_ua=0.46597, is3=1.0118e-05, ir3=1.096e-05, idr_100p_ua=0.8416, is4=9.5723e-06, ir4=1.096e-05, idr_200p_ua=1.3877, is5=9.0151e-06, ir5=1.096e-05, idr_300p_ua=1.9448, is6=8.4467e-06, ir6=1.096e-05, idr_400p_ua=2.5132, is7=7.8674e-06, ir7=1.096e-05, idr_500p_ua=3.0925, is8=6.6791e-06, ir8=1.096e-05, idr_700p_ua=4.2807, is9=4.9069e-06, ir9=1.096e-05, idr_1n_ua=6.053, is10=3.3791e-06, ir10=1.096e-05, idr_3n_ua=7.5807 and 19 more

Rows:

::

   knee, met on the schematic: 0.7732 nA (at least 0.5, at most 2) at ff_cold_3v6; 5 values from 0.7732 to 1.628

vlogref, vlogref
----------------

Run: ``signoff sim crossings/crossings.toml vlogref --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/vlogref``

Netlists, as signoff names them: Schematic of vlogref, vrstref, lvshift, rstslew, pixel and 1 more. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: vlog_v=1.4951, vlog_low=1.4469, vlog_late=1.4954, dip_mv=48.217, recovery_mv=0.32298, readout_ua=1.0172
   ff_cold_3v6: vlog_v=2.1665, vlog_low=2.0448, vlog_late=2.1665, dip_mv=121.69, recovery_mv=0.0044355, readout_ua=1.0185
   ff_hot_3v0: vlog_v=1.7522, vlog_low=1.6679, vlog_late=1.7522, dip_mv=84.262, recovery_mv=0.051757, readout_ua=1.0256
   ss_cold_bcs: vlog_v=1.3069, vlog_low=1.2739, vlog_late=1.3069, dip_mv=33.031, recovery_mv=0.0063363, readout_ua=0.99904
   ff_hot_wcs: vlog_v=2.3507, vlog_low=2.2287, vlog_late=2.3509, dip_mv=122.03, recovery_mv=0.24295, readout_ua=1.0352

Rows:

::

   vlog_readout, met on the schematic: 0.9990417 uA (at least 0.5, at most 2) at ss_cold_bcs; 5 values from 0.99904 to 1.0352
   vlog_recovery, met on the schematic: 0.322981 mV (at most 2) at ss_hot_3v0; 5 values from 0.0044355 to 0.32298

vrstref, vrstref_loop
---------------------

Run: ``signoff sim crossings/crossings.toml vrstref_loop --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/vrstref_loop --at iph=10p,500n``

Netlists, as signoff names them: Schematic of vlogref, vrstref, pixel. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0 iph=10p: line_v=0.97862, dc_gain_db=18.41, pm_deg=84.203
   ss_hot_3v0 iph=500n: line_v=0.98068, dc_gain_db=15.19, pm_deg=86.563
   ff_cold_3v6 iph=10p: line_v=2.0756, dc_gain_db=37, pm_deg=55.664
   ff_cold_3v6 iph=500n: line_v=2.0758, dc_gain_db=36.99, pm_deg=53.905
   ff_hot_3v0 iph=10p: line_v=1.257, dc_gain_db=30.59, pm_deg=71.591
   ff_hot_3v0 iph=500n: line_v=1.2574, dc_gain_db=30.18, pm_deg=70.481
   ss_cold_bcs iph=10p: line_v=1.2841, dc_gain_db=34.6, pm_deg=64.227
   ss_cold_bcs iph=500n: line_v=1.2844, dc_gain_db=34.55, pm_deg=62.786
   ff_hot_wcs iph=10p: line_v=1.8373, dc_gain_db=31.78, pm_deg=74.165
   ff_hot_wcs iph=500n: line_v=1.8377, dc_gain_db=31.7, pm_deg=73.066

Rows:

::

   vrstref_pm, met on the schematic: 53.905 deg (at least 45) at ff_cold_3v6 iph=500n; 10 values from 53.905 to 86.563

vrstref, vrstref_settle
-----------------------

Run: ``signoff sim crossings/crossings.toml vrstref_settle --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/vrstref_settle --at iph=10p,500n``

Netlists, as signoff names them: Schematic of vlogref, vrstref, pixel, lvshift, rstslew. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0 iph=10p: vrst_v=0.97592, vdd_less_vrst_v=2.0241, replica_drain_mv=-2.6742, amplifier_out_v=1.9088, reset_error_mv=0.00021165, startup_us=0.80858, settle_mv=0.0069926
   ss_hot_3v0 iph=500n: vrst_v=0.97841, vdd_less_vrst_v=2.0216, replica_drain_mv=-3.053, amplifier_out_v=1.8918, reset_error_mv=6.5097, startup_us=0.67315, settle_mv=0.19552
   ff_cold_3v6 iph=10p: vrst_v=2.074, vdd_less_vrst_v=1.526, replica_drain_mv=1.2807, amplifier_out_v=3.1503, reset_error_mv=3.5565e-05, startup_us=0.36505, settle_mv=0.00011124
   ff_cold_3v6 iph=500n: vrst_v=2.0744, vdd_less_vrst_v=1.5256, replica_drain_mv=1.2089, amplifier_out_v=3.1358, reset_error_mv=1.2199, startup_us=0.38995, settle_mv=0.0023144
   ff_hot_3v0 iph=10p: vrst_v=1.2547, vdd_less_vrst_v=1.7453, replica_drain_mv=-1.4576, amplifier_out_v=2.1373, reset_error_mv=8.4174e-05, startup_us=0.72014, settle_mv=0.00042391
   ff_hot_3v0 iph=500n: vrst_v=1.2554, vdd_less_vrst_v=1.7446, replica_drain_mv=-1.5718, amplifier_out_v=2.1191, reset_error_mv=2.7569, startup_us=0.78012, settle_mv=0.019464
   ss_cold_bcs iph=10p: vrst_v=1.2823, vdd_less_vrst_v=1.7177, replica_drain_mv=0.72048, amplifier_out_v=2.3349, reset_error_mv=0.00010025, startup_us=0.58543, settle_mv=5.746e-05
   ss_cold_bcs iph=500n: vrst_v=1.2827, vdd_less_vrst_v=1.7173, replica_drain_mv=0.6443, amplifier_out_v=2.3194, reset_error_mv=3.3017, startup_us=0.61592, settle_mv=0.0063624
   ff_hot_wcs iph=10p: vrst_v=1.835, vdd_less_vrst_v=1.765, replica_drain_mv=-0.97217, amplifier_out_v=2.8235, reset_error_mv=5.2115e-05, startup_us=0.59989, settle_mv=0.0039368
   ff_hot_wcs iph=500n: vrst_v=1.8357, vdd_less_vrst_v=1.7643, replica_drain_mv=-1.0668, amplifier_out_v=2.8056, reset_error_mv=1.7018, startup_us=0.74488, settle_mv=0.055315

Rows:

::

   vrstref_settle, met on the schematic: 0.195521 mV (at most 10) at ss_hot_3v0 iph=500n; 10 values from 5.746e-05 to 0.19552
   vrstref_startup, met on the schematic: 0.808577 us (at most 10) at ss_hot_3v0 iph=10p; 10 values from 0.36505 to 0.80858

testmirror, testmirror_gain
---------------------------

Run: ``signoff sim crossings/crossings.toml testmirror_gain --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/testmirror_gain``

Netlists, as signoff names them: Schematic of vlogref, vrstref, testmirror, cci. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: ibus=9.9997e-06, iin=1e-05, gain_error_pct=-0.0033192
   ff_cold_3v6: ibus=9.9994e-06, iin=1e-05, gain_error_pct=-0.0062528
   ff_hot_3v0: ibus=9.9997e-06, iin=1e-05, gain_error_pct=-0.0034249
   ss_cold_bcs: ibus=9.9997e-06, iin=1e-05, gain_error_pct=-0.0030537
   ff_hot_wcs: ibus=9.9994e-06, iin=1e-05, gain_error_pct=-0.005967

Rows:

::

   mirror_error, met on the schematic: -0.00625277 % (at least -1, at most 1) at ff_cold_3v6; 5 values from -0.0062528 to -0.0030537

cci, cci_bus
------------

Run: ``signoff sim crossings/crossings.toml cci_bus --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/cci_bus``

Netlists, as signoff names them: Schematic of vlogref, vrstref, testmirror, pixel, cci. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: vbus_max=2.7501, vbus_min=2.7471, vy_value=2.7495, deviation_mv=2.3929, imir_0=-1.8827e-10, iz_0=-4.9796e-09, itest_1u=1.0243e-06, imir_1u=1.0243e-06, itest_10u=1.0023e-05, imir_10u=1.0022e-05, iz_10u=1.0025e-05, mirror_error_pct=0.0033279, z_offset_na=-4.7914, z_error_pct=0.027566
   ff_cold_3v6: vbus_max=3.3493, vbus_min=3.3467, vy_value=3.3495, deviation_mv=2.8273, imir_0=-3.0931e-10, iz_0=-3.8328e-10, itest_1u=1.0297e-06, imir_1u=1.0297e-06, itest_10u=1.0029e-05, imir_10u=1.0028e-05, iz_10u=1.0045e-05, mirror_error_pct=0.006258, z_offset_na=-0.073979, z_error_pct=0.16639
   ff_hot_3v0: vbus_max=2.7493, vbus_min=2.7468, vy_value=2.7495, deviation_mv=2.6854, imir_0=-3.0838e-11, iz_0=-2.8393e-09, itest_1u=1.0252e-06, imir_1u=1.0252e-06, itest_10u=1.0024e-05, imir_10u=1.0023e-05, iz_10u=1.003e-05, mirror_error_pct=0.0034303, z_offset_na=-2.8085, z_error_pct=0.061785
   ss_cold_bcs: vbus_max=2.7501, vbus_min=2.7475, vy_value=2.7495, deviation_mv=1.9854, imir_0=-2.4059e-10, iz_0=-2.8856e-09, itest_1u=1.0227e-06, imir_1u=1.0227e-06, itest_10u=1.0022e-05, imir_10u=1.0021e-05, iz_10u=1.0027e-05, mirror_error_pct=0.0030559, z_offset_na=-2.645, z_error_pct=0.054915
   ff_hot_wcs: vbus_max=3.3492, vbus_min=3.3462, vy_value=3.3495, deviation_mv=3.2905, imir_0=-3.3668e-11, iz_0=-9.5288e-10, itest_1u=1.0312e-06, imir_1u=1.0312e-06, itest_10u=1.003e-05, imir_10u=1.0029e-05, iz_10u=1.0041e-05, mirror_error_pct=0.0059791, z_offset_na=-0.91922, z_error_pct=0.1203

Rows:

::

   bus_voltage, met on the schematic: 3.29053 mV (at most 30) at ff_hot_wcs; 5 values from 1.9854 to 3.2905

cci, cci_startup
----------------

Run: ``signoff sim crossings/crossings.toml cci_startup --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/cci_startup --at ibus=0,1u``

Netlists, as signoff names them: Schematic of vlogref, vrstref, testmirror, pixel, cci. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0 ibus=0.0: final_error_mv=2.7474, z_final_ua=-0.004867, settle_us=3.9925
   ss_hot_3v0 ibus=1u: final_error_mv=2.3657, z_final_ua=1.0202, settle_us=3.583
   ff_cold_3v6 ibus=0.0: final_error_mv=2.5666, z_final_ua=-0.00038477, settle_us=4.1124
   ff_cold_3v6 ibus=1u: final_error_mv=2.371, z_final_ua=1.0317, settle_us=3.7073
   ff_hot_3v0 ibus=0.0: final_error_mv=2.9611, z_final_ua=-0.0021964, settle_us=3.6382
   ff_hot_3v0 ibus=1u: final_error_mv=2.5757, z_final_ua=1.0227, settle_us=3.2032
   ss_cold_bcs ibus=0.0: final_error_mv=1.9653, z_final_ua=-0.002886, settle_us=3.8637
   ss_cold_bcs ibus=1u: final_error_mv=1.7263, z_final_ua=1.0211, settle_us=3.6638
   ff_hot_wcs ibus=0.0: final_error_mv=3.4116, z_final_ua=0.00018908, settle_us=4.2371
   ff_hot_wcs ibus=1u: final_error_mv=3.0511, z_final_ua=1.0311, settle_us=3.61

Rows:

::

   cci_startup, met on the schematic: 4.23708 us (at most 10) at ff_hot_wcs ibus=0.0; 10 values from 3.2032 to 4.2371

srmem_pair, srmem_error
-----------------------

Run: ``signoff sim crossings/crossings.toml srmem_error --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/srmem_error``

Netlists, as signoff names them: Schematic of vlogref, vrstref, cci, integrator, lvshift. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: stored_s=9.996e-06, stored_d=9.996e-06, charge_d=4.9938e-12, charge_s=4.9949e-12, error_d_na=-8.2772, error_s_na=-6.0988, error_na=8.2772
   ff_cold_3v6: stored_s=9.9978e-06, stored_d=9.9978e-06, charge_d=5.0006e-12, charge_s=5.0023e-12, error_d_na=3.413, error_s_na=6.8078, error_na=6.8078
   ff_hot_3v0: stored_s=9.9963e-06, stored_d=9.9963e-06, charge_d=4.9925e-12, charge_s=4.9938e-12, error_d_na=-11.233, error_s_na=-8.7287, error_na=11.233
   ss_cold_bcs: stored_s=9.9977e-06, stored_d=9.9977e-06, charge_d=4.9993e-12, charge_s=5.0007e-12, error_d_na=0.9522, error_s_na=3.7795, error_na=3.7795
   ff_hot_wcs: stored_s=9.9964e-06, stored_d=9.9963e-06, charge_d=4.9939e-12, charge_s=4.9951e-12, error_d_na=-8.5335, error_s_na=-6.1047, error_na=8.5335

Rows:

::

   memory_error, met on the schematic: 11.2332 nA (at most 100) at ff_hot_3v0; 5 values from 3.7795 to 11.233

integrator, integrator_loop
---------------------------

Run: ``signoff sim crossings/crossings.toml integrator_loop --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/integrator_loop``

Netlists, as signoff names them: Schematic of vlogref, vrstref, comparator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: pm_free_deg=71.755, cm_pm_free_deg=73.516, pm_hold_a_deg=76.31, cm_pm_hold_a_deg=87.687, pm_hold_b_deg=76.303, cm_pm_hold_b_deg=87.687, pm_deg=71.755..76.31, cm_pm_deg=73.516..87.687
   ff_cold_3v6: pm_free_deg=70.423, cm_pm_free_deg=69.915, pm_hold_a_deg=74.313, cm_pm_hold_a_deg=87.395, pm_hold_b_deg=74.307, cm_pm_hold_b_deg=87.395, pm_deg=70.423..74.313, cm_pm_deg=69.915..87.395
   ff_hot_3v0: pm_free_deg=71.792, cm_pm_free_deg=70.794, pm_hold_a_deg=76.219, cm_pm_hold_a_deg=86.988, pm_hold_b_deg=76.213, cm_pm_hold_b_deg=86.988, pm_deg=71.792..76.219, cm_pm_deg=70.794..86.988
   ss_cold_bcs: pm_free_deg=69.661, cm_pm_free_deg=71.744, pm_hold_a_deg=73.746, cm_pm_hold_a_deg=87.082, pm_hold_b_deg=73.74, cm_pm_hold_b_deg=87.082, pm_deg=69.661..73.746, cm_pm_deg=71.744..87.082
   ff_hot_wcs: pm_free_deg=72.336, cm_pm_free_deg=71.795, pm_hold_a_deg=76.753, cm_pm_hold_a_deg=87.985, pm_hold_b_deg=76.747, cm_pm_hold_b_deg=87.985, pm_deg=72.336..76.753, cm_pm_deg=71.795..87.985

Rows:

::

   integrator_pm, met on the schematic: 69.661 deg (at least 55) at ss_cold_bcs; 15 values from 69.661 to 76.753
   cmfb_pm, met on the schematic: 69.915 deg (at least 45) at ff_cold_3v6; 10 values from 69.915 to 87.985

integrator, integrator_startup
------------------------------

Run: ``signoff sim crossings/crossings.toml integrator_startup --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/integrator_startup``

Netlists, as signoff names them: Schematic of vlogref, vrstref, integrator, comparator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: output_cm_v=1.3139, vcmi_v=0.87908, settle_us=2.0161
   ff_cold_3v6: output_cm_v=1.5459, vcmi_v=0.81814, settle_us=0.98042
   ff_hot_3v0: output_cm_v=1.2906, vcmi_v=0.77887, settle_us=1.1064
   ss_cold_bcs: output_cm_v=1.3451, vcmi_v=0.91505, settle_us=1.7037
   ff_hot_wcs: output_cm_v=1.5185, vcmi_v=0.78223, settle_us=1.4687

Rows:

::

   integrator_startup, met on the schematic: 2.01611 us (at most 10) at ss_hot_3v0; 5 values from 0.98042 to 2.0161

integrator, integrator_windows
------------------------------

Run: ``signoff sim crossings/crossings.toml integrator_windows --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/integrator_windows``

Netlists, as signoff names them: Schematic of integrator, comparator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: vod_low_mv=60.3, vod_high_mv=24.147, slope_error_mv=8.7, excursion_mv=74.344, supply_ua=131.09
   ff_cold_3v6: vod_low_mv=75.985, vod_high_mv=37.517, slope_error_mv=7.5168, excursion_mv=34.595, supply_ua=143.93
   ff_hot_3v0: vod_low_mv=72.408, vod_high_mv=29.022, slope_error_mv=3.4075, excursion_mv=59.054, supply_ua=134.23
   ss_cold_bcs: vod_low_mv=76.933, vod_high_mv=43.214, slope_error_mv=13.214, excursion_mv=76.79, supply_ua=134.19
   ff_hot_wcs: vod_low_mv=59.842, vod_high_mv=22.115, slope_error_mv=9.1578, excursion_mv=46.803, supply_ua=139.05

Rows:

::

   integrator_slope_error, missed on the schematic: 13.2143 mV (at most 10) at ss_cold_bcs; 5 values from 3.4075 to 13.214, 1 outside

integrator, integrator_wake
---------------------------

Run: ``signoff sim crossings/crossings.toml integrator_wake --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/integrator_wake``

Netlists, as signoff names them: Schematic of vlogref, vrstref, lvshift, integrator, comparator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: output_cm_sleep_v=1.3087, output_cm_v=1.3139, vcmi_step_mv=212.51, settle_us=0.55447, margin_us=0.64553
   ff_cold_3v6: output_cm_sleep_v=1.5421, output_cm_v=1.5459, vcmi_step_mv=200.37, settle_us=0.32922, margin_us=0.87078
   ff_hot_3v0: output_cm_sleep_v=1.2875, output_cm_v=1.2906, vcmi_step_mv=208.25, settle_us=0.43637, margin_us=0.76363
   ss_cold_bcs: output_cm_sleep_v=1.3369, output_cm_v=1.3451, vcmi_step_mv=187.42, settle_us=0.37461, margin_us=0.82539
   ff_hot_wcs: output_cm_sleep_v=1.5184, output_cm_v=1.5185, vcmi_step_mv=211.45, settle_us=0.47069, margin_us=0.72931

Rows:

::

   integrator_wake, met on the schematic: 0.554468 us (at most 1.2) at ss_hot_3v0; 5 values from 0.32922 to 0.55447

comparator, comparator_offset
-----------------------------

Run: ``signoff sim crossings/crossings.toml comparator_offset --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/comparator_offset``

Netlists, as signoff names them: Schematic of comparator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: offset_mv=0.271
   ff_cold_3v6: offset_mv=0.26277
   ff_hot_3v0: offset_mv=0.26851
   ss_cold_bcs: offset_mv=0.26744
   ff_hot_wcs: offset_mv=0.26585

Rows:

::

   (none)

column, column_flag
-------------------

Run: ``signoff sim crossings/crossings.toml column_flag --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 8 --out build/crossings/column_flag --at iph=30p,300p,2n,50n,200n,500n``

Netlists, as signoff names them: Schematic of vlogref, vrstref, pixel, testmirror, cci and 5 more. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0 iph=30p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=-18.602, level_vod_mv=-279.08, power_mw=0.33808, vrstref_ua=4.5353, dro_ua=0.39032, reset_error_mv=0.0050451, input_excursion_mv=51.447, vy_pin_ua=3.3287, vy_pin_peak_ua=12.925
   ss_hot_3v0 iph=300p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=13.115, level_vod_mv=-175.07, power_mw=0.33561, vrstref_ua=4.535, dro_ua=1.5354, reset_error_mv=0.0085713, input_excursion_mv=45.865, vy_pin_ua=3.165, vy_pin_peak_ua=12.926
   ss_hot_3v0 iph=2n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-12.255, level_vod_mv=303.31, power_mw=0.31985, vrstref_ua=4.5333, dro_ua=6.8187, reset_error_mv=0.03075, input_excursion_mv=33.734, vy_pin_ua=2.2031, vy_pin_peak_ua=12.925
   ss_hot_3v0 iph=50n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-25.727, level_vod_mv=429.52, power_mw=0.31495, vrstref_ua=4.4853, dro_ua=8.2149, reset_error_mv=0.65309, input_excursion_mv=40.969, vy_pin_ua=1.9133, vy_pin_peak_ua=12.925
   ss_hot_3v0 iph=200n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-25.793, level_vod_mv=480.47, power_mw=0.31317, vrstref_ua=4.3353, dro_ua=8.7799, reset_error_mv=2.5906, input_excursion_mv=44.061, vy_pin_ua=1.8041, vy_pin_peak_ua=12.925
   ss_hot_3v0 iph=500n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-25.817, level_vod_mv=512.83, power_mw=0.31198, vrstref_ua=4.0354, dro_ua=9.1388, reset_error_mv=6.4298, input_excursion_mv=46.031, vy_pin_ua=1.7295, vy_pin_peak_ua=12.924
   ff_cold_3v6 iph=30p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=-10.634, level_vod_mv=-328.18, power_mw=0.44051, vrstref_ua=4.6514, dro_ua=0.52364, reset_error_mv=0.0011704, input_excursion_mv=37.523, vy_pin_ua=3.4782, vy_pin_peak_ua=13.153
   ff_cold_3v6 iph=300p: ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   ff_cold_3v6 iph=2n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-29.814, level_vod_mv=424.01, power_mw=0.41612, vrstref_ua=4.6494, dro_ua=7.3239, reset_error_mv=0.0059519, input_excursion_mv=37.074, vy_pin_ua=2.2407, vy_pin_peak_ua=13.155
   ff_cold_3v6 iph=50n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-29.574, level_vod_mv=579.34, power_mw=0.41097, vrstref_ua=4.6014, dro_ua=8.7218, reset_error_mv=0.12294, input_excursion_mv=36.868, vy_pin_ua=1.9778, vy_pin_peak_ua=13.155
   ff_cold_3v6 iph=200n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-29.514, level_vod_mv=643.26, power_mw=0.40892, vrstref_ua=4.4514, dro_ua=9.2956, reset_error_mv=0.48848, input_excursion_mv=36.698, vy_pin_ua=1.8716, vy_pin_peak_ua=13.154
   ff_cold_3v6 iph=500n: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.60341e-05, timestep = 2.5e-20: cause unrecorded., run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_500n/run.log
   ff_hot_3v0 iph=30p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=-22.554, level_vod_mv=-332.99, power_mw=0.34438, vrstref_ua=4.5695, dro_ua=0.46833, reset_error_mv=0.0026881, input_excursion_mv=47.929, vy_pin_ua=3.3662, vy_pin_peak_ua=13.011
   ff_hot_3v0 iph=300p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=27.742, level_vod_mv=-165.52, power_mw=0.34113, vrstref_ua=4.5693, dro_ua=1.9821, reset_error_mv=0.0041624, input_excursion_mv=41.207, vy_pin_ua=3.1496, vy_pin_peak_ua=13.01
   ff_hot_3v0 iph=2n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-30.591, level_vod_mv=363.92, power_mw=0.32586, vrstref_ua=4.5675, dro_ua=6.781, reset_error_mv=0.013483, input_excursion_mv=30.906, vy_pin_ua=2.2307, vy_pin_peak_ua=13.011
   ff_hot_3v0 iph=50n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.323, level_vod_mv=530.63, power_mw=0.3212, vrstref_ua=4.5195, dro_ua=8.2894, reset_error_mv=0.27721, input_excursion_mv=38.163, vy_pin_ua=1.9462, vy_pin_peak_ua=13.011
   ff_hot_3v0 iph=200n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.252, level_vod_mv=597.11, power_mw=0.31927, vrstref_ua=4.3695, dro_ua=8.8903, reset_error_mv=1.1009, input_excursion_mv=41.151, vy_pin_ua=1.8304, vy_pin_peak_ua=13.011
   ff_hot_3v0 iph=500n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.204, level_vod_mv=639.81, power_mw=0.31806, vrstref_ua=4.0696, dro_ua=9.2761, reset_error_mv=2.746, input_excursion_mv=43.131, vy_pin_ua=1.7549, vy_pin_peak_ua=13.01
   ss_cold_bcs iph=30p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=-7.4874, level_vod_mv=-341.98, power_mw=0.34417, vrstref_ua=4.5576, dro_ua=0.4033, reset_error_mv=0.0024645, input_excursion_mv=39.146, vy_pin_ua=3.3707, vy_pin_peak_ua=12.952
   ss_cold_bcs iph=300p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=57.114, level_vod_mv=-115.2, power_mw=0.33965, vrstref_ua=4.5573, dro_ua=2.4432, reset_error_mv=0.0042638, input_excursion_mv=31.702, vy_pin_ua=3.0756, vy_pin_peak_ua=12.952
   ss_cold_bcs iph=2n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.322, level_vod_mv=400.45, power_mw=0.32431, vrstref_ua=4.5556, dro_ua=7.0902, reset_error_mv=0.015501, input_excursion_mv=30.221, vy_pin_ua=2.1561, vy_pin_peak_ua=12.951
   ss_cold_bcs iph=50n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.412, level_vod_mv=545.88, power_mw=0.32029, vrstref_ua=4.5076, dro_ua=8.3965, reset_error_mv=0.33137, input_excursion_mv=30.668, vy_pin_ua=1.9096, vy_pin_peak_ua=12.956
   ss_cold_bcs iph=200n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.42, level_vod_mv=606.4, power_mw=0.31864, vrstref_ua=4.3576, dro_ua=8.9402, reset_error_mv=1.3177, input_excursion_mv=32.925, vy_pin_ua=1.8069, vy_pin_peak_ua=12.952
   ss_cold_bcs iph=500n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.39, level_vod_mv=647.12, power_mw=0.31749, vrstref_ua=4.0576, dro_ua=9.3066, reset_error_mv=3.287, input_excursion_mv=34.491, vy_pin_ua=1.7342, vy_pin_peak_ua=12.952
   ff_hot_wcs iph=30p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=-19.534, level_vod_mv=-268.3, power_mw=0.42842, vrstref_ua=4.6203, dro_ua=0.50129, reset_error_mv=0.0016554, input_excursion_mv=45.88, vy_pin_ua=3.4425, vy_pin_peak_ua=13.103
   ff_hot_wcs iph=300p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=21.959, level_vod_mv=-132.96, power_mw=0.42435, vrstref_ua=4.62, dro_ua=1.9971, reset_error_mv=0.0025661, input_excursion_mv=40.031, vy_pin_ua=3.2234, vy_pin_peak_ua=13.106
   ff_hot_wcs iph=2n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-22.848, level_vod_mv=320.6, power_mw=0.40519, vrstref_ua=4.6183, dro_ua=7.0255, reset_error_mv=0.0083112, input_excursion_mv=40.772, vy_pin_ua=2.2664, vy_pin_peak_ua=13.107
   ff_hot_wcs iph=50n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-24.34, level_vod_mv=457.52, power_mw=0.39948, vrstref_ua=4.5703, dro_ua=8.5443, reset_error_mv=0.17133, input_excursion_mv=41.118, vy_pin_ua=1.9782, vy_pin_peak_ua=13.106
   ff_hot_wcs iph=200n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-24.36, level_vod_mv=512.2, power_mw=0.39729, vrstref_ua=4.4203, dro_ua=9.1508, reset_error_mv=0.68069, input_excursion_mv=41.433, vy_pin_ua=1.8658, vy_pin_peak_ua=13.105
   ff_hot_wcs iph=500n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-24.368, level_vod_mv=547.73, power_mw=0.39593, vrstref_ua=4.1203, dro_ua=9.5448, reset_error_mv=1.6989, input_excursion_mv=41.945, vy_pin_ua=1.7934, vy_pin_peak_ua=13.103

Rows:

::

   mode_flag, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   power, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   full_scale, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   reset_error, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   input_excursion, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   mode_flag_400p, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   full_scale_corners, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   power_margin, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   crossing_flag_tt, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   crossing_margin_tt, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   crossing_flag_ss_cold, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   crossing_margin_ss_cold, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   crossing_flag_ff_hot, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   crossing_margin_ff_hot, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.1234e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
