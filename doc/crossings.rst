Corner crossings
================

This file is written by ``make crossings`` (scripts/crossings.py) and is
not edited by hand. It was made at commit 8e3ed8f on 2026-12-23. Each block's shortest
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

Run: ``signoff sim crossings/crossings.toml pixel_pedestal --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/pixel_pedestal``

Netlists, as signoff names them: Schematic of vlogref, vrstref, lvshift, rstslew, pixel and 1 more. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: pd_held=0.97495, pd_free=1.0278, release_step_mv=52.871, is=1.0024e-05, ir=1.0233e-05, pedestal_ua=0.20961
   ff_cold_3v6: pd_held=2.0735, pd_free=2.1068, release_step_mv=33.318, is=1.0539e-05, ir=1.0736e-05, pedestal_ua=0.1974
   ff_hot_3v0: pd_held=1.254, pd_free=1.3022, release_step_mv=48.264, is=1.0114e-05, ir=1.0354e-05, pedestal_ua=0.24078
   ss_cold_bcs: pd_held=1.2817, pd_free=1.313, release_step_mv=31.35, is=1.0226e-05, ir=1.0367e-05, pedestal_ua=0.14064
   ff_hot_wcs: pd_held=1.8342, pd_free=1.8854, release_step_mv=51.183, is=1.0349e-05, ir=1.0617e-05, pedestal_ua=0.26847

Rows:

::

   pedestal, met on the schematic: 0.268474 uA (at most 0.5) at ff_hot_wcs; 5 values from 0.14064 to 0.26847

pixel, pixel_log
----------------

Run: ``signoff sim crossings/crossings.toml pixel_log --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/pixel_log``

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

Run: ``signoff sim crossings/crossings.toml pixel_transfer --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/pixel_transfer``

Netlists, as signoff names them: Schematic of vlogref, vrstref, lvshift, rstslew, pixel and 1 more. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: is1=1.0207e-05, ir1=1.0496e-05, idr_10p_ua=0.28845, is2=1.0128e-05, ir2=1.0496e-05, idr_30p_ua=0.36749, is3=9.8473e-06, ir3=1.0496e-05, idr_100p_ua=0.64853, is4=9.4337e-06, ir4=1.0496e-05, idr_200p_ua=1.0621, is5=9.0055e-06, ir5=1.0496e-05, idr_300p_ua=1.4903, is6=8.5622e-06, ir6=1.0496e-05, idr_400p_ua=1.9335, is7=8.1037e-06, ir7=1.0496e-05, idr_500p_ua=2.392, is8=7.14e-06, ir8=1.0496e-05, idr_700p_ua=3.3557, is9=5.5847e-06, ir9=1.0496e-05, idr_1n_ua=4.911, is10=3.2143e-06, ir10=1.0495e-05, idr_3n_ua=7.281 and 19 more
   ff_cold_3v6: is1=1.0794e-05, ir1=1.1103e-05, idr_10p_ua=0.309, is2=1.0618e-05, ir2=1.1103e-05, idr_30p_ua=0.48502, is3=9.9936e-06, ir3=1.1103e-05, idr_100p_ua=1.1091, is4=9.0809e-06, ir4=1.1103e-05, idr_200p_ua=2.0217, is5=8.1444e-06, ir5=1.1103e-05, idr_300p_ua=2.9583, is6=7.1872e-06, ir6=1.1103e-05, idr_400p_ua=3.9154, is7=6.2188e-06, ir7=1.1103e-05, idr_500p_ua=4.8838, is8=4.4688e-06, ir8=1.1103e-05, idr_700p_ua=6.6338, is9=3.7685e-06, ir9=1.1103e-05, idr_1n_ua=7.3341, is10=3.222e-06, ir10=1.1102e-05, idr_3n_ua=7.8805 and 19 more
   ff_hot_3v0: is1=1.0347e-05, ir1=1.0681e-05, idr_10p_ua=0.33441, is2=1.0239e-05, ir2=1.0681e-05, idr_30p_ua=0.44187, is3=9.8593e-06, ir3=1.0681e-05, idr_100p_ua=0.82175, is4=9.3064e-06, ir4=1.0681e-05, idr_200p_ua=1.3746, is5=8.7416e-06, ir5=1.0681e-05, idr_300p_ua=1.9394, is6=8.1648e-06, ir6=1.0681e-05, idr_400p_ua=2.5162, is7=7.5762e-06, ir7=1.0681e-05, idr_500p_ua=3.1048, is8=6.369e-06, ir8=1.0681e-05, idr_700p_ua=4.312, is9=4.6236e-06, ir9=1.0681e-05, idr_1n_ua=6.0574, is10=3.3578e-06, ir10=1.0681e-05, idr_3n_ua=7.3231 and 19 more
   ss_cold_bcs: is1=1.0449e-05, ir1=1.0702e-05, idr_10p_ua=0.25387, is2=1.0311e-05, ir2=1.0702e-05, idr_30p_ua=0.39195, is3=9.817e-06, ir3=1.0702e-05, idr_100p_ua=0.88548, is4=9.0838e-06, ir4=1.0702e-05, idr_200p_ua=1.6187, is5=8.317e-06, ir5=1.0702e-05, idr_300p_ua=2.3854, is6=7.5172e-06, ir6=1.0702e-05, idr_400p_ua=3.1853, is7=6.6863e-06, ir7=1.0702e-05, idr_500p_ua=4.0161, is8=4.9783e-06, ir8=1.0702e-05, idr_700p_ua=5.7241, is9=3.6136e-06, ir9=1.0702e-05, idr_1n_ua=7.0888, is10=3.0908e-06, ir10=1.0702e-05, idr_3n_ua=7.6115 and 19 more
   ff_hot_wcs: is1=1.06e-05, ir1=1.096e-05, idr_10p_ua=0.35981, is2=1.0494e-05, ir2=1.096e-05, idr_30p_ua=0.46614, is3=1.0118e-05, ir3=1.096e-05, idr_100p_ua=0.84178, is4=9.5721e-06, ir4=1.096e-05, idr_200p_ua=1.3878, is5=9.0149e-06, ir5=1.096e-05, idr_300p_ua=1.945, is6=8.4465e-06, ir6=1.096e-05, idr_400p_ua=2.5134, is7=7.8673e-06, ir7=1.096e-05, idr_500p_ua=3.0926, is8=6.679e-06, ir8=1.096e-05, idr_700p_ua=4.2809, is9=4.9068e-06, ir9=1.096e-05, idr_1n_ua=6.0531, is10=3.3791e-06, ir10=1.096e-05, idr_3n_ua=7.5807 and 19 more

Rows:

::

   knee, met on the schematic: 0.7736 nA (at least 0.5, at most 2) at ff_cold_3v6; 5 values from 0.7736 to 1.6285

vlogref, vlogref
----------------

Run: ``signoff sim crossings/crossings.toml vlogref --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/vlogref``

Netlists, as signoff names them: Schematic of vlogref, vrstref, lvshift, rstslew, pixel and 1 more. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: vlog_v=1.4951, vlog_low=1.4469, vlog_late=1.4954, dip_mv=48.227, recovery_mv=0.32305, readout_ua=1.0172
   ff_cold_3v6: vlog_v=2.1665, vlog_low=2.0447, vlog_late=2.1665, dip_mv=121.78, recovery_mv=0.0044355, readout_ua=1.0185
   ff_hot_3v0: vlog_v=1.7522, vlog_low=1.6679, vlog_late=1.7522, dip_mv=84.264, recovery_mv=0.05179, readout_ua=1.0256
   ss_cold_bcs: vlog_v=1.3069, vlog_low=1.2739, vlog_late=1.3069, dip_mv=33.044, recovery_mv=0.0063352, readout_ua=0.99904
   ff_hot_wcs: vlog_v=2.3507, vlog_low=2.2285, vlog_late=2.3509, dip_mv=122.16, recovery_mv=0.24291, readout_ua=1.0352

Rows:

::

   vlog_readout, met on the schematic: 0.9990417 uA (at least 0.5, at most 2) at ss_cold_bcs; 5 values from 0.99904 to 1.0352
   vlog_recovery, met on the schematic: 0.323046 mV (at most 2) at ss_hot_3v0; 5 values from 0.0044355 to 0.32305

vrstref, vrstref_loop
---------------------

Run: ``signoff sim crossings/crossings.toml vrstref_loop --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/vrstref_loop --at iph=10p,500n``

Netlists, as signoff names them: Schematic of vlogref, vrstref, pixel. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0 iph=10p: line_v=0.97862, dc_gain_db=18.41, pm_deg=79.507
   ss_hot_3v0 iph=500n: line_v=0.98068, dc_gain_db=15.19, pm_deg=81.597
   ff_cold_3v6 iph=10p: line_v=2.0756, dc_gain_db=37, pm_deg=44.08
   ff_cold_3v6 iph=500n: line_v=2.0758, dc_gain_db=36.99, pm_deg=42.022
   ff_hot_3v0 iph=10p: line_v=1.257, dc_gain_db=30.59, pm_deg=64.399
   ff_hot_3v0 iph=500n: line_v=1.2574, dc_gain_db=30.18, pm_deg=62.931
   ss_cold_bcs iph=10p: line_v=1.2841, dc_gain_db=34.6, pm_deg=54.935
   ss_cold_bcs iph=500n: line_v=1.2844, dc_gain_db=34.55, pm_deg=53.134
   ff_hot_wcs iph=10p: line_v=1.8373, dc_gain_db=31.78, pm_deg=67.847
   ff_hot_wcs iph=500n: line_v=1.8377, dc_gain_db=31.7, pm_deg=66.397

Rows:

::

   vrstref_pm, missed on the schematic: 42.022 deg (at least 45) at ff_cold_3v6 iph=500n; 10 values from 42.022 to 81.597, 2 outside

vrstref, vrstref_settle
-----------------------

Run: ``signoff sim crossings/crossings.toml vrstref_settle --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/vrstref_settle --at iph=10p,500n``

Netlists, as signoff names them: Schematic of vlogref, vrstref, pixel, lvshift, rstslew. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0 iph=10p: vrst_v=0.97592, vdd_less_vrst_v=2.0241, replica_drain_mv=-2.6742, amplifier_out_v=1.9088, reset_error_mv=0.00021163, startup_us=0.77911, settle_mv=0.0015625
   ss_hot_3v0 iph=500n: vrst_v=0.97841, vdd_less_vrst_v=2.0216, replica_drain_mv=-3.053, amplifier_out_v=1.8918, reset_error_mv=6.5097, startup_us=0.81402, settle_mv=0.051797
   ff_cold_3v6 iph=10p: vrst_v=2.074, vdd_less_vrst_v=1.526, replica_drain_mv=1.2807, amplifier_out_v=3.1503, reset_error_mv=3.5574e-05, startup_us=0.40175, settle_mv=0.00022428
   ff_cold_3v6 iph=500n: vrst_v=2.0744, vdd_less_vrst_v=1.5256, replica_drain_mv=1.2089, amplifier_out_v=3.1358, reset_error_mv=1.2199, startup_us=0.42889, settle_mv=0.0069913
   ff_hot_3v0 iph=10p: vrst_v=1.2547, vdd_less_vrst_v=1.7453, replica_drain_mv=-1.4576, amplifier_out_v=2.1373, reset_error_mv=8.417e-05, startup_us=0.57529, settle_mv=0.00017933
   ff_hot_3v0 iph=500n: vrst_v=1.2554, vdd_less_vrst_v=1.7446, replica_drain_mv=-1.5718, amplifier_out_v=2.1191, reset_error_mv=2.7569, startup_us=0.62912, settle_mv=0.012383
   ss_cold_bcs iph=10p: vrst_v=1.2823, vdd_less_vrst_v=1.7177, replica_drain_mv=0.72048, amplifier_out_v=2.3349, reset_error_mv=0.00010026, startup_us=0.44889, settle_mv=8.3093e-05
   ss_cold_bcs iph=500n: vrst_v=1.2827, vdd_less_vrst_v=1.7173, replica_drain_mv=0.6443, amplifier_out_v=2.3194, reset_error_mv=3.3017, startup_us=0.59484, settle_mv=0.0024984
   ff_hot_wcs iph=10p: vrst_v=1.835, vdd_less_vrst_v=1.765, replica_drain_mv=-0.97217, amplifier_out_v=2.8235, reset_error_mv=5.2111e-05, startup_us=0.59002, settle_mv=0.0001062
   ff_hot_wcs iph=500n: vrst_v=1.8357, vdd_less_vrst_v=1.7643, replica_drain_mv=-1.0668, amplifier_out_v=2.8056, reset_error_mv=1.7018, startup_us=0.66501, settle_mv=0.015721

Rows:

::

   vrstref_settle, met on the schematic: 0.0517967 mV (at most 10) at ss_hot_3v0 iph=500n; 10 values from 8.3093e-05 to 0.051797
   vrstref_startup, met on the schematic: 0.814022 us (at most 10) at ss_hot_3v0 iph=500n; 10 values from 0.40175 to 0.81402

testmirror, testmirror_gain
---------------------------

Run: ``signoff sim crossings/crossings.toml testmirror_gain --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/testmirror_gain``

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

Run: ``signoff sim crossings/crossings.toml cci_bus --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/cci_bus``

Netlists, as signoff names them: Schematic of vlogref, vrstref, testmirror, pixel, cci. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: vbus_max=2.7501, vbus_min=2.7471, vy_value=2.7495, deviation_mv=2.3929, imir_0=-1.8827e-10, iz_0=-4.9796e-09, itest_1u=1.0243e-06, imir_1u=1.0243e-06, itest_10u=1.0023e-05, imir_10u=1.0022e-05, iz_10u=1.0025e-05, mirror_error_pct=0.0033279, z_offset_na=-4.7914, z_error_pct=0.027566
   ff_cold_3v6: vbus_max=3.3493, vbus_min=3.3467, vy_value=3.3495, deviation_mv=2.8273, imir_0=-3.0931e-10, iz_0=-3.8328e-10, itest_1u=1.0297e-06, imir_1u=1.0297e-06, itest_10u=1.0029e-05, imir_10u=1.0028e-05, iz_10u=1.0045e-05, mirror_error_pct=0.006258, z_offset_na=-0.073979, z_error_pct=0.16639
   ff_hot_3v0: vbus_max=2.7493, vbus_min=2.7468, vy_value=2.7495, deviation_mv=2.6853, imir_0=-3.0821e-11, iz_0=-2.8393e-09, itest_1u=1.0252e-06, imir_1u=1.0252e-06, itest_10u=1.0024e-05, imir_10u=1.0023e-05, iz_10u=1.003e-05, mirror_error_pct=0.0034303, z_offset_na=-2.8085, z_error_pct=0.061785
   ss_cold_bcs: vbus_max=2.7501, vbus_min=2.7475, vy_value=2.7495, deviation_mv=1.9854, imir_0=-2.4059e-10, iz_0=-2.8856e-09, itest_1u=1.0227e-06, imir_1u=1.0227e-06, itest_10u=1.0022e-05, imir_10u=1.0021e-05, iz_10u=1.0027e-05, mirror_error_pct=0.0030559, z_offset_na=-2.645, z_error_pct=0.054915
   ff_hot_wcs: vbus_max=3.3492, vbus_min=3.3462, vy_value=3.3495, deviation_mv=3.2905, imir_0=-3.3632e-11, iz_0=-9.5285e-10, itest_1u=1.0312e-06, imir_1u=1.0312e-06, itest_10u=1.003e-05, imir_10u=1.0029e-05, iz_10u=1.0041e-05, mirror_error_pct=0.0059791, z_offset_na=-0.91922, z_error_pct=0.1203

Rows:

::

   bus_voltage, met on the schematic: 3.29049 mV (at most 30) at ff_hot_wcs; 5 values from 1.9854 to 3.2905

cci, cci_startup
----------------

Run: ``signoff sim crossings/crossings.toml cci_startup --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/cci_startup --at ibus=0,1u``

Netlists, as signoff names them: Schematic of vlogref, vrstref, testmirror, pixel, cci. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0 ibus=0.0: final_error_mv=2.7474, z_final_ua=-0.004867, settle_us=3.9916
   ss_hot_3v0 ibus=1u: final_error_mv=2.3657, z_final_ua=1.0202, settle_us=3.5848
   ff_cold_3v6 ibus=0.0: final_error_mv=2.5666, z_final_ua=-0.00038477, settle_us=4.1083
   ff_cold_3v6 ibus=1u: final_error_mv=2.371, z_final_ua=1.0317, settle_us=3.7032
   ff_hot_3v0 ibus=0.0: final_error_mv=2.9611, z_final_ua=-0.0021964, settle_us=3.6398
   ff_hot_3v0 ibus=1u: final_error_mv=2.5757, z_final_ua=1.0227, settle_us=3.2043
   ss_cold_bcs ibus=0.0: final_error_mv=1.9653, z_final_ua=-0.002886, settle_us=3.8616
   ss_cold_bcs ibus=1u: final_error_mv=1.7263, z_final_ua=1.0211, settle_us=3.6626
   ff_hot_wcs ibus=0.0: final_error_mv=3.4116, z_final_ua=0.00018909, settle_us=4.2392
   ff_hot_wcs ibus=1u: final_error_mv=3.0511, z_final_ua=1.0311, settle_us=3.614

Rows:

::

   cci_startup, met on the schematic: 4.23915 us (at most 10) at ff_hot_wcs ibus=0.0; 10 values from 3.2043 to 4.2392

srmem_pair, srmem_error
-----------------------

Run: ``signoff sim crossings/crossings.toml srmem_error --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/srmem_error``

Netlists, as signoff names them: Schematic of vlogref, vrstref, cci, integrator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: stored_s=9.996e-06, stored_d=9.996e-06, charge_d=4.9835e-12, charge_s=4.9845e-12, error_d_na=-28.992, error_s_na=-27.005, error_na=28.992
   ff_cold_3v6: stored_s=9.9978e-06, stored_d=9.9978e-06, charge_d=5.0094e-12, charge_s=5.0108e-12, error_d_na=20.991, error_s_na=23.79, error_na=23.79
   ff_hot_3v0: stored_s=9.9963e-06, stored_d=9.9963e-06, charge_d=4.9919e-12, charge_s=4.9931e-12, error_d_na=-12.508, error_s_na=-10.16, error_na=12.508
   ss_cold_bcs: stored_s=9.9977e-06, stored_d=9.9977e-06, charge_d=4.9887e-12, charge_s=4.9899e-12, error_d_na=-20.266, error_s_na=-17.906, error_na=20.266
   ff_hot_wcs: stored_s=9.9964e-06, stored_d=9.9963e-06, charge_d=5.0007e-12, charge_s=5.0016e-12, error_d_na=5.1086, error_s_na=6.8218, error_na=6.8218

Rows:

::

   memory_error, met on the schematic: 28.9924 nA (at most 100) at ss_hot_3v0; 5 values from 6.8218 to 28.992

integrator, integrator_loop
---------------------------

Run: ``signoff sim crossings/crossings.toml integrator_loop --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/integrator_loop``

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

Run: ``signoff sim crossings/crossings.toml integrator_startup --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/integrator_startup``

Netlists, as signoff names them: Schematic of vlogref, vrstref, integrator, comparator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: output_cm_v=1.3139, vcmi_v=0.87908, settle_us=2.0195
   ff_cold_3v6: output_cm_v=1.5459, vcmi_v=0.81814, settle_us=0.98051
   ff_hot_3v0: output_cm_v=1.2906, vcmi_v=0.77887, settle_us=1.1051
   ss_cold_bcs: output_cm_v=1.3451, vcmi_v=0.91505, settle_us=1.7035
   ff_hot_wcs: output_cm_v=1.5185, vcmi_v=0.78223, settle_us=1.469

Rows:

::

   integrator_startup, met on the schematic: 2.01952 us (at most 10) at ss_hot_3v0; 5 values from 0.98051 to 2.0195

integrator, integrator_windows
------------------------------

Run: ``signoff sim crossings/crossings.toml integrator_windows --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/integrator_windows``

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

Run: ``signoff sim crossings/crossings.toml integrator_wake --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/integrator_wake``

Netlists, as signoff names them: Schematic of vlogref, vrstref, lvshift, integrator, comparator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: output_cm_sleep_v=1.3087, output_cm_v=1.3139, vcmi_step_mv=212.33, settle_us=0.56273, margin_us=0.63727
   ff_cold_3v6: output_cm_sleep_v=1.5421, output_cm_v=1.5459, vcmi_step_mv=200.34, settle_us=0.32935, margin_us=0.87065
   ff_hot_3v0: output_cm_sleep_v=1.2875, output_cm_v=1.2906, vcmi_step_mv=208.44, settle_us=0.43674, margin_us=0.76326
   ss_cold_bcs: output_cm_sleep_v=1.3369, output_cm_v=1.3451, vcmi_step_mv=186.66, settle_us=0.37585, margin_us=0.82415
   ff_hot_wcs: output_cm_sleep_v=1.5184, output_cm_v=1.5185, vcmi_step_mv=211.45, settle_us=0.47069, margin_us=0.72931

Rows:

::

   integrator_wake, met on the schematic: 0.562733 us (at most 1.2) at ss_hot_3v0; 5 values from 0.32935 to 0.56273

comparator, comparator_offset
-----------------------------

Run: ``signoff sim crossings/crossings.toml comparator_offset --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/comparator_offset``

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

Run: ``signoff sim crossings/crossings.toml column_flag --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/column_flag --at iph=30p,300p,2n,50n,200n,500n``

Netlists, as signoff names them: Schematic of vlogref, vrstref, pixel, testmirror, cci and 5 more. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0 iph=30p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=-18.578, level_vod_mv=-279.07, power_mw=0.33691, vrstref_ua=4.5353, dro_ua=0.39027, reset_error_mv=0.0050515, input_excursion_mv=51.447, vy_pin_ua=3.3285, vy_pin_peak_ua=12.923
   ss_hot_3v0 iph=300p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=13.13, level_vod_mv=-175.05, power_mw=0.33445, vrstref_ua=4.535, dro_ua=1.5354, reset_error_mv=0.0085781, input_excursion_mv=45.914, vy_pin_ua=3.1649, vy_pin_peak_ua=12.923
   ss_hot_3v0 iph=2n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-12.252, level_vod_mv=303.33, power_mw=0.31877, vrstref_ua=4.5333, dro_ua=6.8187, reset_error_mv=0.030762, input_excursion_mv=33.745, vy_pin_ua=2.2056, vy_pin_peak_ua=12.919
   ss_hot_3v0 iph=50n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-25.73, level_vod_mv=429.49, power_mw=0.31377, vrstref_ua=4.4853, dro_ua=8.2149, reset_error_mv=0.6531, input_excursion_mv=40.948, vy_pin_ua=1.9127, vy_pin_peak_ua=12.923
   ss_hot_3v0 iph=200n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-25.782, level_vod_mv=480.5, power_mw=0.31199, vrstref_ua=4.3353, dro_ua=8.7798, reset_error_mv=2.5906, input_excursion_mv=44.072, vy_pin_ua=1.8036, vy_pin_peak_ua=12.924
   ss_hot_3v0 iph=500n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-25.821, level_vod_mv=512.84, power_mw=0.31081, vrstref_ua=4.0354, dro_ua=9.1388, reset_error_mv=6.4298, input_excursion_mv=46.031, vy_pin_ua=1.7293, vy_pin_peak_ua=12.923
   ff_cold_3v6 iph=30p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=-10.564, level_vod_mv=-327.96, power_mw=0.43904, vrstref_ua=4.6514, dro_ua=0.52544, reset_error_mv=0.0011757, input_excursion_mv=37.382, vy_pin_ua=3.4789, vy_pin_peak_ua=13.164
   ff_cold_3v6 iph=300p: ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   ff_cold_3v6 iph=2n: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.74341e-05, timestep = 2.5e-20: trouble with node "vy", run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_2n/run.log
   ff_cold_3v6 iph=50n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-29.558, level_vod_mv=579.39, power_mw=0.40943, vrstref_ua=4.6014, dro_ua=8.7223, reset_error_mv=0.12294, input_excursion_mv=36.797, vy_pin_ua=1.9766, vy_pin_peak_ua=13.174
   ff_cold_3v6 iph=200n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-29.474, level_vod_mv=643.25, power_mw=0.40739, vrstref_ua=4.4514, dro_ua=9.2957, reset_error_mv=0.48848, input_excursion_mv=36.592, vy_pin_ua=1.871, vy_pin_peak_ua=13.164
   ff_cold_3v6 iph=500n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-29.442, level_vod_mv=686.56, power_mw=0.40598, vrstref_ua=4.1514, dro_ua=9.6844, reset_error_mv=1.2194, input_excursion_mv=36.454, vy_pin_ua=1.7973, vy_pin_peak_ua=13.153
   ff_hot_3v0 iph=30p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=-22.514, level_vod_mv=-332.96, power_mw=0.34321, vrstref_ua=4.5695, dro_ua=0.46863, reset_error_mv=0.0027023, input_excursion_mv=47.927, vy_pin_ua=3.3667, vy_pin_peak_ua=13.009
   ff_hot_3v0 iph=300p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=27.75, level_vod_mv=-165.62, power_mw=0.33985, vrstref_ua=4.5693, dro_ua=1.9811, reset_error_mv=0.0041696, input_excursion_mv=41.211, vy_pin_ua=3.147, vy_pin_peak_ua=13.006
   ff_hot_3v0 iph=2n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-30.598, level_vod_mv=363.93, power_mw=0.32461, vrstref_ua=4.5675, dro_ua=6.7811, reset_error_mv=0.013496, input_excursion_mv=30.908, vy_pin_ua=2.2285, vy_pin_peak_ua=13.008
   ff_hot_3v0 iph=50n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.306, level_vod_mv=530.63, power_mw=0.31996, vrstref_ua=4.5195, dro_ua=8.2893, reset_error_mv=0.27722, input_excursion_mv=38.164, vy_pin_ua=1.9446, vy_pin_peak_ua=13.009
   ff_hot_3v0 iph=200n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.252, level_vod_mv=597.1, power_mw=0.31809, vrstref_ua=4.3695, dro_ua=8.8903, reset_error_mv=1.1009, input_excursion_mv=41.158, vy_pin_ua=1.8305, vy_pin_peak_ua=13.008
   ff_hot_3v0 iph=500n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.213, level_vod_mv=639.86, power_mw=0.31699, vrstref_ua=4.0696, dro_ua=9.2763, reset_error_mv=2.746, input_excursion_mv=43.1, vy_pin_ua=1.7586, vy_pin_peak_ua=13.009
   ss_cold_bcs iph=30p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=-7.3362, level_vod_mv=-342.65, power_mw=0.34291, vrstref_ua=4.5576, dro_ua=0.39731, reset_error_mv=0.0024683, input_excursion_mv=39.219, vy_pin_ua=3.3691, vy_pin_peak_ua=12.952
   ss_cold_bcs iph=300p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=57.166, level_vod_mv=-115.96, power_mw=0.33852, vrstref_ua=4.5573, dro_ua=2.4364, reset_error_mv=0.0042712, input_excursion_mv=31.698, vy_pin_ua=3.0781, vy_pin_peak_ua=12.952
   ss_cold_bcs iph=2n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.242, level_vod_mv=400.46, power_mw=0.32306, vrstref_ua=4.5556, dro_ua=7.0902, reset_error_mv=0.015506, input_excursion_mv=30.269, vy_pin_ua=2.154, vy_pin_peak_ua=12.952
   ss_cold_bcs iph=50n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.406, level_vod_mv=545.88, power_mw=0.31911, vrstref_ua=4.5076, dro_ua=8.3965, reset_error_mv=0.33137, input_excursion_mv=30.681, vy_pin_ua=1.9097, vy_pin_peak_ua=12.952
   ss_cold_bcs iph=200n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.424, level_vod_mv=606.42, power_mw=0.31746, vrstref_ua=4.3576, dro_ua=8.9404, reset_error_mv=1.3177, input_excursion_mv=32.937, vy_pin_ua=1.8073, vy_pin_peak_ua=12.952
   ss_cold_bcs iph=500n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-31.39, level_vod_mv=647.11, power_mw=0.31627, vrstref_ua=4.0576, dro_ua=9.3065, reset_error_mv=3.287, input_excursion_mv=34.498, vy_pin_ua=1.7333, vy_pin_peak_ua=12.951
   ff_hot_wcs iph=30p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=-19.48, level_vod_mv=-268.24, power_mw=0.4269, vrstref_ua=4.6203, dro_ua=0.50176, reset_error_mv=0.0016624, input_excursion_mv=45.895, vy_pin_ua=3.441, vy_pin_peak_ua=13.106
   ff_hot_wcs iph=300p: simulated_us=54.001, log_flag=0, flag_ok=1, slope_vod_mv=22.02, level_vod_mv=-132.92, power_mw=0.42283, vrstref_ua=4.62, dro_ua=1.9975, reset_error_mv=0.0025708, input_excursion_mv=40.03, vy_pin_ua=3.2217, vy_pin_peak_ua=13.108
   ff_hot_wcs iph=2n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-22.839, level_vod_mv=320.61, power_mw=0.40384, vrstref_ua=4.6183, dro_ua=7.0255, reset_error_mv=0.0083174, input_excursion_mv=40.694, vy_pin_ua=2.2695, vy_pin_peak_ua=13.107
   ff_hot_wcs iph=50n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-24.348, level_vod_mv=457.55, power_mw=0.398, vrstref_ua=4.5703, dro_ua=8.5444, reset_error_mv=0.17134, input_excursion_mv=41.119, vy_pin_ua=1.9777, vy_pin_peak_ua=13.108
   ff_hot_wcs iph=200n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-24.345, level_vod_mv=512.22, power_mw=0.39582, vrstref_ua=4.4203, dro_ua=9.1508, reset_error_mv=0.68069, input_excursion_mv=41.435, vy_pin_ua=1.8656, vy_pin_peak_ua=13.109
   ff_hot_wcs iph=500n: simulated_us=54.001, log_flag=1, flag_ok=1, slope_vod_mv=-24.373, level_vod_mv=547.74, power_mw=0.39434, vrstref_ua=4.1203, dro_ua=9.5448, reset_error_mv=1.6989, input_excursion_mv=41.903, vy_pin_ua=1.7898, vy_pin_peak_ua=13.108

Rows:

::

   mode_flag, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   power, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   full_scale, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   reset_error, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   input_excursion, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   mode_flag_400p, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   full_scale_corners, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   power_margin, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   crossing_flag_tt, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   crossing_margin_tt, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   crossing_flag_ss_cold, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   crossing_margin_ss_cold, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   crossing_flag_ff_hot, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
   crossing_margin_ff_hot, not measured: 2 of 30 runs gave no value: at ff_cold_3v6 iph=300p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.26341e-05, timestep = 2.5e-20: trouble with dparea-instance d.xpix.xd1.d1, run simulation(s) aborted; see build/crossings/column_flag/spec/column_flag/ff_cold_3v6_iph_300p/run.log
