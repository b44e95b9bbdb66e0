Linearity record of the whole column
====================================

This file is written by ``make linearity`` (scripts/linearity.py) and is not
edited by hand. It was made at commit f4e956a on 2026-12-23. The column_test bench was
run once at each ITEST level below, at each corner, outside CI, and each
run reads one test frame of the whole column on transistors. The netlists,
as signoff names them, are: Schematic of vlogref, vrstref, pixel, testmirror, cci and 5 more. Every cell not named there is extracted,
so the memory pair is extracted and the rest is schematic. The readings at 0, 1 and 9 uA calibrate the column as model/calibrate.py
does, and every level is read back through that calibration. The error is
the calibrated current less ITEST, in % of the 10 uA full scale.

The following table gives the worst error over the nine levels at each
corner, for the integrator reading (the one the production tester takes)
and for the DRO current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Integrator reading
     - DRO current
   * - tt
     - 0.147 % FS (5 uA)
     - 0.204 % FS (5 uA)
   * - ss_cold
     - 0.075 % FS (3 uA)
     - 0.160 % FS (5 uA)
   * - ff_hot
     - 0.243 % FS (5 uA)
     - 0.270 % FS (5 uA)

Integrator reading V_OD after the output window (test_vod_mv)
-------------------------------------------------------------

The following table gives the signed error of each level after calibration.

.. list-table::
   :header-rows: 1

   * - ITEST (uA)
     - tt (% FS)
     - ss_cold (% FS)
     - ff_hot (% FS)
   * - 0
     - +0.000
     - +0.000
     - +0.000
   * - 1
     - +0.000
     - +0.000
     - +0.000
   * - 2
     - +0.080
     - +0.055
     - +0.109
   * - 3
     - +0.130
     - +0.075
     - +0.188
   * - 5
     - +0.147
     - +0.073
     - +0.243
   * - 7
     - +0.089
     - +0.038
     - +0.176
   * - 8
     - +0.048
     - +0.017
     - +0.097
   * - 9
     - +0.000
     - +0.000
     - +0.000
   * - 10
     - -0.041
     - -0.002
     - -0.103

Mean DRO current in the output window (test_dro_ua)
---------------------------------------------------

The following table gives the signed error of each level after calibration.

.. list-table::
   :header-rows: 1

   * - ITEST (uA)
     - tt (% FS)
     - ss_cold (% FS)
     - ff_hot (% FS)
   * - 0
     - +0.000
     - +0.000
     - +0.000
   * - 1
     - +0.000
     - -0.000
     - +0.000
   * - 2
     - +0.087
     - +0.072
     - +0.114
   * - 3
     - +0.152
     - +0.119
     - +0.200
   * - 5
     - +0.204
     - +0.160
     - +0.270
   * - 7
     - +0.154
     - +0.122
     - +0.204
   * - 8
     - +0.092
     - +0.071
     - +0.119
   * - 9
     - +0.000
     - -0.000
     - +0.000
   * - 10
     - -0.110
     - -0.089
     - -0.153

Runs
----

27 runs, 2368 CPU-s in all, 107 CPU-s at most (ngspice analysis time).

::

   signoff sim signoff/biolinlog.toml column_test --corner tt --at itest=0,1u,2u,3u,5u,7u,8u,9u,10u --samples 0 -j 2 --out build/linearity/tt
   signoff sim signoff/biolinlog.toml column_test --corner ss_cold --at itest=0,1u,2u,3u,5u,7u,8u,9u,10u --samples 0 -j 2 --out build/linearity/ss_cold
   signoff sim signoff/biolinlog.toml column_test --corner ff_hot --at itest=0,1u,2u,3u,5u,7u,8u,9u,10u --samples 0 -j 2 --out build/linearity/ff_hot
