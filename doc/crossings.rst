Corner crossings
================

This file is written by ``make crossings`` (scripts/crossings.py) and is
not edited by hand. It was made at commit 5b06cf7 with uncommitted changes on 2026-12-23. Each block's shortest
bench was run once at each crossing below, outside CI, and every figure and
row verdict that signoff printed is kept here, misses included. The rows are
judged against the specification's limits. ``signoff sim`` judges every row
of a bench on every run it made, also at light levels and corners that the
row does not name, so a verdict below may concern a run outside its row
(full_scale at 10 pA, the crossing rows away from their levels, the power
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

Netlists, as signoff names them: Schematic of vlogref, lvshift, pixel, cci. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: pd_held=1.3, pd_free=1.3287, release_step_mv=28.738, is=7.906e-06, ir=8.034e-06, pedestal_ua=0.128
   ff_cold_3v6: pd_held=1.9, pd_free=1.9443, release_step_mv=44.319, is=1.2696e-05, ir=1.3076e-05, pedestal_ua=0.3806
   ff_hot_3v0: pd_held=1.3, pd_free=1.3385, release_step_mv=38.465, is=9.7817e-06, ir=9.9971e-06, pedestal_ua=0.21541
   ss_cold_bcs: pd_held=1.3, pd_free=1.3245, release_step_mv=24.507, is=1.0084e-05, ir=1.0211e-05, pedestal_ua=0.1271
   ff_hot_wcs: pd_held=1.9, pd_free=1.9467, release_step_mv=46.727, is=9.7844e-06, ir=1.0083e-05, pedestal_ua=0.29868

Rows:

::

   pedestal, met on the schematic: 0.380599 uA (at most 0.5) at ff_cold_3v6; 5 values from 0.1271 to 0.3806

pixel, pixel_transfer
---------------------

Run: ``signoff sim crossings/crossings.toml pixel_transfer --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/pixel_transfer``

Netlists, as signoff names them: Schematic of vlogref, lvshift, pixel, cci. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: is1=7.8715e-06, ir1=8.0333e-06, idr_10p_ua=0.16177, is2=7.7894e-06, ir2=8.0333e-06, idr_30p_ua=0.24391, is3=7.4982e-06, ir3=8.0333e-06, idr_100p_ua=0.53506, is4=7.0726e-06, ir4=8.0333e-06, idr_200p_ua=0.96069, is5=6.636e-06, ir5=8.0332e-06, idr_300p_ua=1.3973, is6=6.1897e-06, ir6=8.0332e-06, idr_400p_ua=1.8435, is7=5.7371e-06, ir7=8.0332e-06, idr_500p_ua=2.2961, is8=4.8542e-06, ir8=8.0332e-06, idr_700p_ua=3.179, is9=4.0008e-06, ir9=8.0332e-06, idr_1n_ua=4.0324, is10=3.3739e-06, ir10=8.033e-06, idr_3n_ua=4.659 and 19 more
   ff_cold_3v6: is1=1.2614e-05, ir1=1.3075e-05, idr_10p_ua=0.46158, is2=1.2466e-05, ir2=1.3075e-05, idr_30p_ua=0.60875, is3=1.1945e-05, ir3=1.3075e-05, idr_100p_ua=1.1299, is4=1.1184e-05, ir4=1.3075e-05, idr_200p_ua=1.891, is5=1.0403e-05, ir5=1.3075e-05, idr_300p_ua=2.6718, is6=9.6028e-06, ir6=1.3075e-05, idr_400p_ua=3.4724, is7=8.7828e-06, ir7=1.3075e-05, idr_500p_ua=4.2924, is8=7.0909e-06, ir8=1.3075e-05, idr_700p_ua=5.9843, is9=4.6553e-06, ir9=1.3075e-05, idr_1n_ua=8.4198, is10=3.5072e-06, ir10=1.3075e-05, idr_3n_ua=9.5678 and 19 more
   ff_hot_3v0: is1=9.7325e-06, ir1=9.9962e-06, idr_10p_ua=0.2637, is2=9.634e-06, ir2=9.9962e-06, idr_30p_ua=0.36223, is3=9.2862e-06, ir3=9.9962e-06, idr_100p_ua=0.71003, is4=8.7814e-06, ir4=9.9962e-06, idr_200p_ua=1.2148, is5=8.2673e-06, ir5=9.9962e-06, idr_300p_ua=1.7289, is6=7.744e-06, ir6=9.9962e-06, idr_400p_ua=2.2522, is7=7.2122e-06, ir7=9.9962e-06, idr_500p_ua=2.784, is8=6.1311e-06, ir8=9.9962e-06, idr_700p_ua=3.8651, is9=4.6464e-06, ir9=9.9961e-06, idr_1n_ua=5.3498, is10=3.549e-06, ir10=9.996e-06, idr_3n_ua=6.447 and 19 more
   ss_cold_bcs: is1=1.0028e-05, ir1=1.021e-05, idr_10p_ua=0.18143, is2=9.9015e-06, ir2=1.021e-05, idr_30p_ua=0.30823, is3=9.4494e-06, ir3=1.021e-05, idr_100p_ua=0.76031, is4=8.781e-06, ir4=1.021e-05, idr_200p_ua=1.4287, is5=8.0859e-06, ir5=1.021e-05, idr_300p_ua=2.1237, is6=7.3649e-06, ir6=1.021e-05, idr_400p_ua=2.8448, is7=6.6202e-06, ir7=1.021e-05, idr_500p_ua=3.5894, is8=5.1087e-06, ir8=1.021e-05, idr_700p_ua=5.1009, is9=3.8821e-06, ir9=1.021e-05, idr_1n_ua=6.3275, is10=3.3399e-06, ir10=1.0209e-05, idr_3n_ua=6.8694 and 19 more
   ff_hot_wcs: is1=9.731e-06, ir1=1.0082e-05, idr_10p_ua=0.35122, is2=9.6354e-06, ir2=1.0082e-05, idr_30p_ua=0.44682, is3=9.2982e-06, ir3=1.0082e-05, idr_100p_ua=0.78397, is4=8.8096e-06, ir4=1.0082e-05, idr_200p_ua=1.2726, is5=8.3127e-06, ir5=1.0082e-05, idr_300p_ua=1.7695, is6=7.8078e-06, ir6=1.0082e-05, idr_400p_ua=2.2743, is7=7.2955e-06, ir7=1.0082e-05, idr_500p_ua=2.7867, is8=6.2549e-06, ir8=1.0082e-05, idr_700p_ua=3.8272, is9=4.7899e-06, ir9=1.0082e-05, idr_1n_ua=5.2922, is10=3.5707e-06, ir10=1.0082e-05, idr_3n_ua=6.5113 and 19 more

Rows:

::

   knee, met on the schematic: 0.9094 nA (at least 0.5, at most 2) at ss_cold_bcs; 5 values from 0.9094 to 1.1663

vlogref, vlogref
----------------

Run: ``signoff sim crossings/crossings.toml vlogref --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/vlogref``

Netlists, as signoff names them: Schematic of vlogref, lvshift, pixel, cci. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: vlog_v=1.4452, vlog_low=1.3668, vlog_late=1.4457, dip_mv=78.491, recovery_mv=0.49144, readout_ua=1.0009
   ff_cold_3v6: vlog_v=2.1333, vlog_low=1.9795, vlog_late=2.1333, dip_mv=153.8, recovery_mv=0.008131, readout_ua=1.0326
   ff_hot_3v0: vlog_v=1.7111, vlog_low=1.5927, vlog_late=1.7112, dip_mv=118.44, recovery_mv=0.079213, readout_ua=1.0263
   ss_cold_bcs: vlog_v=1.2656, vlog_low=1.1853, vlog_late=1.2656, dip_mv=80.277, recovery_mv=0.013343, readout_ua=0.99569
   ff_hot_wcs: vlog_v=2.3095, vlog_low=2.1687, vlog_late=2.3098, dip_mv=140.77, recovery_mv=0.36717, readout_ua=1.0354

Rows:

::

   vlog_readout, met on the schematic: 0.9956918 uA (at least 0.5, at most 2) at ss_cold_bcs; 5 values from 0.99569 to 1.0354
   vlog_recovery, met on the schematic: 0.491436 mV (at most 2) at ss_hot_3v0; 5 values from 0.008131 to 0.49144

testmirror, testmirror_gain
---------------------------

Run: ``signoff sim crossings/crossings.toml testmirror_gain --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/testmirror_gain``

Netlists, as signoff names them: Schematic of vlogref, testmirror, cci. Any cell not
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

Netlists, as signoff names them: Schematic of vlogref, testmirror, pixel, cci. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: vbus_max=2.7501, vbus_min=2.7471, vy_value=2.7495, deviation_mv=2.3929, imir_0=-1.8827e-10, iz_0=-4.9796e-09, itest_1u=1.0243e-06, imir_1u=1.0243e-06, itest_10u=1.0023e-05, imir_10u=1.0022e-05, iz_10u=1.0025e-05, mirror_error_pct=0.0033279, z_offset_na=-4.7914, z_error_pct=0.027566
   ff_cold_3v6: vbus_max=3.3493, vbus_min=3.3467, vy_value=3.3495, deviation_mv=2.8273, imir_0=-3.0931e-10, iz_0=-3.8328e-10, itest_1u=1.0297e-06, imir_1u=1.0297e-06, itest_10u=1.0029e-05, imir_10u=1.0028e-05, iz_10u=1.0045e-05, mirror_error_pct=0.006258, z_offset_na=-0.073979, z_error_pct=0.16639
   ff_hot_3v0: vbus_max=2.7493, vbus_min=2.7468, vy_value=2.7495, deviation_mv=2.6853, imir_0=-3.0824e-11, iz_0=-2.8393e-09, itest_1u=1.0252e-06, imir_1u=1.0252e-06, itest_10u=1.0024e-05, imir_10u=1.0023e-05, iz_10u=1.003e-05, mirror_error_pct=0.0034303, z_offset_na=-2.8085, z_error_pct=0.061785
   ss_cold_bcs: vbus_max=2.7501, vbus_min=2.7475, vy_value=2.7495, deviation_mv=1.9854, imir_0=-2.4059e-10, iz_0=-2.8856e-09, itest_1u=1.0227e-06, imir_1u=1.0227e-06, itest_10u=1.0022e-05, imir_10u=1.0021e-05, iz_10u=1.0027e-05, mirror_error_pct=0.0030559, z_offset_na=-2.645, z_error_pct=0.054915
   ff_hot_wcs: vbus_max=3.3492, vbus_min=3.3462, vy_value=3.3495, deviation_mv=3.2905, imir_0=-3.3644e-11, iz_0=-9.5286e-10, itest_1u=1.0312e-06, imir_1u=1.0312e-06, itest_10u=1.003e-05, imir_10u=1.0029e-05, iz_10u=1.0041e-05, mirror_error_pct=0.0059791, z_offset_na=-0.91922, z_error_pct=0.1203

Rows:

::

   bus_voltage, met on the schematic: 3.29051 mV (at most 30) at ff_hot_wcs; 5 values from 1.9854 to 3.2905

cci, cci_startup
----------------

Run: ``signoff sim crossings/crossings.toml cci_startup --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/cci_startup --at ibus=0,1u``

Netlists, as signoff names them: Schematic of vlogref, testmirror, pixel, cci. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0 ibus=0.0: final_error_mv=2.7474, z_final_ua=-0.004867, settle_us=3.9892
   ss_hot_3v0 ibus=1u: final_error_mv=2.3657, z_final_ua=1.0202, settle_us=3.5823
   ff_cold_3v6 ibus=0.0: final_error_mv=2.5666, z_final_ua=-0.00038477, settle_us=4.1126
   ff_cold_3v6 ibus=1u: final_error_mv=2.371, z_final_ua=1.0317, settle_us=3.7037
   ff_hot_3v0 ibus=0.0: final_error_mv=2.9611, z_final_ua=-0.0021964, settle_us=3.6394
   ff_hot_3v0 ibus=1u: final_error_mv=2.5757, z_final_ua=1.0227, settle_us=3.2041
   ss_cold_bcs ibus=0.0: final_error_mv=1.9653, z_final_ua=-0.002886, settle_us=3.8617
   ss_cold_bcs ibus=1u: final_error_mv=1.7263, z_final_ua=1.0211, settle_us=3.6615
   ff_hot_wcs ibus=0.0: final_error_mv=3.4116, z_final_ua=0.00018909, settle_us=4.2384
   ff_hot_wcs ibus=1u: final_error_mv=3.0511, z_final_ua=1.0311, settle_us=3.614

Rows:

::

   cci_startup, met on the schematic: 4.23838 us (at most 10) at ff_hot_wcs ibus=0.0; 10 values from 3.2041 to 4.2384

srmem_pair, srmem_error
-----------------------

Run: ``signoff sim crossings/crossings.toml srmem_error --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/srmem_error``

Netlists, as signoff names them: Schematic of vlogref, cci, integrator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: stored_s=9.996e-06, stored_d=9.996e-06, charge_d=4.9836e-12, charge_s=4.9845e-12, error_d_na=-28.733, error_s_na=-26.925, error_na=28.733
   ff_cold_3v6: stored_s=9.9978e-06, stored_d=9.9978e-06, charge_d=5.0094e-12, charge_s=5.0109e-12, error_d_na=21.053, error_s_na=23.878, error_na=23.878
   ff_hot_3v0: stored_s=9.9963e-06, stored_d=9.9963e-06, charge_d=4.9919e-12, charge_s=4.9932e-12, error_d_na=-12.416, error_s_na=-9.951, error_na=12.416
   ss_cold_bcs: stored_s=9.9977e-06, stored_d=9.9977e-06, charge_d=4.9887e-12, charge_s=4.99e-12, error_d_na=-20.184, error_s_na=-17.765, error_na=20.184
   ff_hot_wcs: stored_s=9.9964e-06, stored_d=9.9963e-06, charge_d=5.0008e-12, charge_s=5.0017e-12, error_d_na=5.2212, error_s_na=6.9604, error_na=6.9604

Rows:

::

   memory_error, met on the schematic: 28.7325 nA (at most 100) at ss_hot_3v0; 5 values from 6.9604 to 28.733

integrator, integrator_loop
---------------------------

Run: ``signoff sim crossings/crossings.toml integrator_loop --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/integrator_loop``

Netlists, as signoff names them: Schematic of vlogref, comparator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: pm_free_deg=71.766, cm_pm_free_deg=71.94, pm_hold_a_deg=76.271, cm_pm_hold_a_deg=87.667, pm_hold_b_deg=76.265, cm_pm_hold_b_deg=87.667, pm_deg=71.766..76.271, cm_pm_deg=71.94..87.667
   ff_cold_3v6: pm_free_deg=70.406, cm_pm_free_deg=68.059, pm_hold_a_deg=74.286, cm_pm_hold_a_deg=87.346, pm_hold_b_deg=74.281, cm_pm_hold_b_deg=87.346, pm_deg=70.406..74.286, cm_pm_deg=68.059..87.346
   ff_hot_3v0: pm_free_deg=71.788, cm_pm_free_deg=68.907, pm_hold_a_deg=76.193, cm_pm_hold_a_deg=86.941, pm_hold_b_deg=76.187, cm_pm_hold_b_deg=86.941, pm_deg=71.788..76.193, cm_pm_deg=68.907..86.941
   ss_cold_bcs: pm_free_deg=69.648, cm_pm_free_deg=70.041, pm_hold_a_deg=73.699, cm_pm_hold_a_deg=87.042, pm_hold_b_deg=73.694, cm_pm_hold_b_deg=87.042, pm_deg=69.648..73.699, cm_pm_deg=70.041..87.042
   ff_hot_wcs: pm_free_deg=72.329, cm_pm_free_deg=70.124, pm_hold_a_deg=76.725, cm_pm_hold_a_deg=87.955, pm_hold_b_deg=76.72, cm_pm_hold_b_deg=87.955, pm_deg=72.329..76.725, cm_pm_deg=70.124..87.955

Rows:

::

   integrator_pm, met on the schematic: 69.648 deg (at least 55) at ss_cold_bcs; 15 values from 69.648 to 76.725
   cmfb_pm, met on the schematic: 68.059 deg (at least 45) at ff_cold_3v6; 10 values from 68.059 to 87.955

integrator, integrator_startup
------------------------------

Run: ``signoff sim crossings/crossings.toml integrator_startup --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/integrator_startup``

Netlists, as signoff names them: Schematic of vlogref, integrator, comparator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: output_cm_v=1.3142, vcmi_v=0.87908, settle_us=1.1658
   ff_cold_3v6: output_cm_v=1.546, vcmi_v=0.81814, settle_us=0.93169
   ff_hot_3v0: output_cm_v=1.2906, vcmi_v=0.77887, settle_us=0.96976
   ss_cold_bcs: output_cm_v=1.3455, vcmi_v=0.91505, settle_us=0.87579
   ff_hot_wcs: output_cm_v=1.5184, vcmi_v=0.78223, settle_us=1.2562

Rows:

::

   integrator_startup, met on the schematic: 1.25618 us (at most 10) at ff_hot_wcs; 5 values from 0.87579 to 1.2562

integrator, integrator_windows
------------------------------

Run: ``signoff sim crossings/crossings.toml integrator_windows --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/integrator_windows``

Netlists, as signoff names them: Schematic of integrator, comparator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: vod_low_mv=59.728, vod_high_mv=24.13, slope_error_mv=9.2718, excursion_mv=72.578, supply_ua=130.1
   ff_cold_3v6: vod_low_mv=76.1, vod_high_mv=37.63, slope_error_mv=7.6297, excursion_mv=34.203, supply_ua=138.45
   ff_hot_3v0: vod_low_mv=72.738, vod_high_mv=29.502, slope_error_mv=3.7381, excursion_mv=58.537, supply_ua=131.62
   ss_cold_bcs: vod_low_mv=77.73, vod_high_mv=45.11, slope_error_mv=15.11, excursion_mv=77.767, supply_ua=133.17
   ff_hot_wcs: vod_low_mv=59.081, vod_high_mv=21.141, slope_error_mv=9.9189, excursion_mv=46.321, supply_ua=134.46

Rows:

::

   integrator_slope_error, missed on the schematic: 15.10996 mV (at most 10) at ss_cold_bcs; 5 values from 3.7381 to 15.11, 1 outside

comparator, comparator_offset
-----------------------------

Run: ``signoff sim crossings/crossings.toml comparator_offset --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/comparator_offset``

Netlists, as signoff names them: Schematic of comparator. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0: offset_mv=0.27096
   ff_cold_3v6: offset_mv=0.26278
   ff_hot_3v0: offset_mv=0.26852
   ss_cold_bcs: offset_mv=0.26744
   ff_hot_wcs: offset_mv=0.26585

Rows:

::

   (none)

column, column_flag
-------------------

Run: ``signoff sim crossings/crossings.toml column_flag --corner ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 -j 5 --out build/crossings/column_flag --at iph=10p,500n``

Netlists, as signoff names them: Schematic of vlogref, pixel, testmirror, cci, integrator and 3 more. Any cell not
named there is extracted.

Figures:

::

   ss_hot_3v0 iph=10p: log_flag=0, flag_ok=1, slope_vod_mv=-22.348, level_vod_mv=-298.94, power_mw=0.5316, dro_ua=0.18586, reset_error_mv=0.0025812, input_excursion_mv=39.489
   ss_hot_3v0 iph=500n: log_flag=1, flag_ok=1, slope_vod_mv=-25.977, level_vod_mv=315.73, power_mw=0.51224, dro_ua=6.9629, reset_error_mv=7.0827, input_excursion_mv=33.749
   ff_cold_3v6 iph=10p: log_flag=0, flag_ok=1, slope_vod_mv=-2.9969, level_vod_mv=-330.74, power_mw=0.69522, dro_ua=0.4915, reset_error_mv=0.0023036, input_excursion_mv=45.16
   ff_cold_3v6 iph=500n: log_flag=1, flag_ok=1, slope_vod_mv=-29.402, level_vod_mv=944.19, power_mw=0.65473, dro_ua=11.992, reset_error_mv=2.5772, input_excursion_mv=39.96
   ff_hot_3v0 iph=10p: log_flag=0, flag_ok=1, slope_vod_mv=-25.695, level_vod_mv=-352.42, power_mw=0.54432, dro_ua=0.29108, reset_error_mv=0.0047145, input_excursion_mv=46.268
   ff_hot_3v0 iph=500n: log_flag=1, flag_ok=1, slope_vod_mv=-30.851, level_vod_mv=599.4, power_mw=0.51946, dro_ua=8.9041, reset_error_mv=5.1211, input_excursion_mv=40.713
   ss_cold_bcs iph=10p: log_flag=0, flag_ok=1, slope_vod_mv=-10.369, level_vod_mv=-362.61, power_mw=0.54966, dro_ua=0.21739, reset_error_mv=0.0042331, input_excursion_mv=38.287
   ss_cold_bcs iph=500n: log_flag=1, flag_ok=1, slope_vod_mv=-31.222, level_vod_mv=628.38, power_mw=0.52386, dro_ua=9.1265, reset_error_mv=6.2548, input_excursion_mv=33.138
   ff_hot_wcs iph=10p: log_flag=0, flag_ok=1, slope_vod_mv=-22.905, level_vod_mv=-280.34, power_mw=0.66608, dro_ua=0.37253, reset_error_mv=0.0029829, input_excursion_mv=43.338
   ff_hot_wcs iph=500n: log_flag=1, flag_ok=1, slope_vod_mv=-24.535, level_vod_mv=498.96, power_mw=0.63604, dro_ua=9.0035, reset_error_mv=3.2061, input_excursion_mv=41.788

Rows:

::

   mode_flag, met on the schematic: 1 1 = correct (at least 1) at ss_hot_3v0 iph=10p; 10 values from 1 to 1
   power, met on the schematic: 0.6952166 mW (at most 0.7) at ff_cold_3v6 iph=10p; 10 values from 0.51224 to 0.69522
   full_scale, missed on the schematic: 0.1858637 uA (at least 8, at most 12) at ss_hot_3v0 iph=10p; 10 values from 0.18586 to 11.992, 6 outside
   reset_error, met on the schematic: 7.082701 mV (at most 10) at ss_hot_3v0 iph=500n; 10 values from 0.0023036 to 7.0827
   input_excursion, missed on the schematic: 46.26816 mV (at most 20) at ff_hot_3v0 iph=10p; 10 values from 33.138 to 46.268, 10 outside
   mode_flag_400p, met on the schematic: 1 1 = correct (at least 1) at ss_hot_3v0 iph=10p; 10 values from 1 to 1
   full_scale_corners, missed on the schematic: 0.1858637 uA (at least 8, at most 12) at ss_hot_3v0 iph=10p; 10 values from 0.18586 to 11.992, 6 outside
   power_margin, missed on the schematic: 0.6952166 mW (at most 0.63) at ff_cold_3v6 iph=10p; 10 values from 0.51224 to 0.69522, 4 outside
   crossing_flag_tt, met on the schematic: 1 1 = correct (at least 1) at ss_hot_3v0 iph=10p; 10 values from 1 to 1
   crossing_margin_tt, missed on the schematic: -31.22247 mV (at least 54) at ss_cold_bcs iph=500n; 10 values from -31.222 to -2.9969, 10 outside
   crossing_flag_ss_cold, met on the schematic: 1 1 = correct (at least 1) at ss_hot_3v0 iph=10p; 10 values from 1 to 1
   crossing_margin_ss_cold, missed on the schematic: -31.22247 mV (at least 54) at ss_cold_bcs iph=500n; 10 values from -31.222 to -2.9969, 10 outside
   crossing_flag_ff_hot, met on the schematic: 1 1 = correct (at least 1) at ss_hot_3v0 iph=10p; 10 values from 1 to 1
   crossing_margin_ff_hot, missed on the schematic: -31.22247 mV (at least 54) at ss_cold_bcs iph=500n; 10 values from -31.222 to -2.9969, 10 outside
