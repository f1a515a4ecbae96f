Crossing runs
=============

The sign-off corners move process, supply and temperature together: slow parts at low VDDA, fast parts
at high VDDA, and each transistor corner with the passive corner that goes with it. The
specification's ranges (VDDA 3.0 to 3.6 V, VDDD 1.08 to 1.32 V, -40 to 85 C) also allow the
combinations in between, and some blocks are hardest there. Before the corners count as closed, each
block's shortest testbench is run once at these crossings. The runs are outside CI.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - res, cap, hbt
     - Temperature
     - VDDA
     - VDDD
     - Why
   * - ss_cold_vdda_high
     - ss
     - wcs
     - -40 C
     - 3.6 V
     - 1.08 V
     - the shifter's cross-coupled PMOS is strongest against a barely driven pull-down
   * - ff_hot_vdda_low
     - ff
     - bcs
     - 85 C
     - 3.0 V
     - 1.32 V
     - fast devices with the least VDDA headroom
   * - ss_passives_bcs
     - ss
     - bcs
     - 85 C
     - 3.0 V
     - 1.08 V
     - the largest switch Ron against the smallest Rf (ratio b), slow core with the smallest capacitors
   * - ff_passives_wcs
     - ff
     - wcs
     - -40 C
     - 3.6 V
     - 1.32 V
     - the highest GBW against the largest capacitors and string resistance

Each passive corner is set against the opposite transistor corner at the temperature and supplies
that make that pairing worst for the ladder, as stated in the last column.

Testbenches and limits
----------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Figures and limits
   * - level shifter
     - bench/blocks/shifter.sp
     - The opening edge (out falling, out_b rising, the later of the two) must trail the closing edge
       (the earlier of out rising and out_b falling) by less than 5 ns, the controller's half cycle,
       and every edge must be within 5 ns.
   * - ladder
     - bench/blocks/ladder_dc.sp
     - a + b at most 0.012, DNL at most 0.5 LSB, endpoint INL at most 1 LSB, monotonic
   * - core
     - bench/loop.sp, bench/blocks/core_step.sp
     - phase margin at least 55 deg, slew rate up and down at least 30 V/us, full-scale settling
       through the ladder at most 100 ns
   * - controller
     - bench/blocks/ctrl_cosim.sp
     - sequence errors, break-before-make errors and stray enables all zero

How it runs
-----------

``make crossings`` runs meas/sweeps/crossings.py, which calls ``signoff sim
bench/sweeps/crossings.toml`` once per crossing with all five testbenches, reads each testbench's
printed figures from its log, and judges them against the limits above. A testbench that ngspice
voids, or a figure that is missing, counts as missed. The table goes to
build/sweeps/crossings/results.csv, and ``--table`` prints it as below. The configuration holds its
own corners and cell list, mirrors the [spice] options of signoff/vdac.toml, and lists the product's
ip/ files, so the target can simply be run again after the blocks change.

The configuration also holds the modes testbench (bench/blocks/core_modes.sp), which takes one core
behind its shifters through wake-ups, resets at codes 255 and 128 and a power-down and prints how far
VREFL and OUT move. It has no limits here and is left out of ``make crossings``. It is run by hand,
``signoff sim bench/sweeps/crossings.toml modes --corner CROSSING``, when the clamp or the output
stage's start and stop change. On the landed core at ss_cold_vdda_high (schematic) VREFL rose 13.7 mV
and fell 34.5 mV at wake-up.

Results
-------

All figures come from the schematic of every block, by ``make crossings`` on the tree of this page
(the core is drawn, but this configuration lists the schematics). The run took about 8 minutes, two
simulations at a time, beside a whole sign-off run. A negative opening_lag_ns means that the opening
edge leads the closing edge.

=================  =============  ===============  ================  ========
Crossing           Block          Figure           Limit             Result
=================  =============  ===============  ================  ========
ss_cold_vdda_high  level shifter  opening_lag_ns   at most 5 ns      0.1962
ss_cold_vdda_high  level shifter  slowest_edge_ns  at most 5 ns      1.772
ss_cold_vdda_high  ladder         ratio_sum        at most 0.012     0.006301
ss_cold_vdda_high  ladder         dnl_lsb          at most 0.5 LSB   0.09003
ss_cold_vdda_high  ladder         inl_lsb          at most 1 LSB     0.08672
ss_cold_vdda_high  ladder         monotonic        at least 1        1
ss_cold_vdda_high  core           pm_deg           at least 55 deg   75.67
ss_cold_vdda_high  core           sr_up_vus        at least 30 V/us  60.96
ss_cold_vdda_high  core           sr_down_vus      at least 30 V/us  44.72
ss_cold_vdda_high  core           settle_up_ns     at most 100 ns    36.45
ss_cold_vdda_high  core           settle_down_ns   at most 100 ns    40.38
ss_cold_vdda_high  controller     sequence_errors  at most 0         0
ss_cold_vdda_high  controller     bbm_errors       at most 0         0
ss_cold_vdda_high  controller     stray_enables    at most 0         0
ff_hot_vdda_low    level shifter  opening_lag_ns   at most 5 ns      -0.7487
ff_hot_vdda_low    level shifter  slowest_edge_ns  at most 5 ns      2.361
ff_hot_vdda_low    ladder         ratio_sum        at most 0.012     0.008801
ff_hot_vdda_low    ladder         dnl_lsb          at most 0.5 LSB   0.1321
ff_hot_vdda_low    ladder         inl_lsb          at most 1 LSB     0.1247
ff_hot_vdda_low    ladder         monotonic        at least 1        1
ff_hot_vdda_low    core           pm_deg           at least 55 deg   70.97
ff_hot_vdda_low    core           sr_up_vus        at least 30 V/us  77.25
ff_hot_vdda_low    core           sr_down_vus      at least 30 V/us  56.37
ff_hot_vdda_low    core           settle_up_ns     at most 100 ns    29.89
ff_hot_vdda_low    core           settle_down_ns   at most 100 ns    35.49
ff_hot_vdda_low    controller     sequence_errors  at most 0         0
ff_hot_vdda_low    controller     bbm_errors       at most 0         0
ff_hot_vdda_low    controller     stray_enables    at most 0         0
ss_passives_bcs    level shifter  opening_lag_ns   at most 5 ns      -0.5951
ss_passives_bcs    level shifter  slowest_edge_ns  at most 5 ns      2.956
ss_passives_bcs    ladder         ratio_sum        at most 0.012     0.0114
ss_passives_bcs    ladder         dnl_lsb          at most 0.5 LSB   0.1702
ss_passives_bcs    ladder         inl_lsb          at most 1 LSB     0.1534
ss_passives_bcs    ladder         monotonic        at least 1        1
ss_passives_bcs    core           pm_deg           at least 55 deg   72.02
ss_passives_bcs    core           sr_up_vus        at least 30 V/us  72.84
ss_passives_bcs    core           sr_down_vus      at least 30 V/us  55.61
ss_passives_bcs    core           settle_up_ns     at most 100 ns    30.03
ss_passives_bcs    core           settle_down_ns   at most 100 ns    37.31
ss_passives_bcs    controller     sequence_errors  at most 0         0
ss_passives_bcs    controller     bbm_errors       at most 0         0
ss_passives_bcs    controller     stray_enables    at most 0         0
ff_passives_wcs    level shifter  opening_lag_ns   at most 5 ns      -0.3103
ff_passives_wcs    level shifter  slowest_edge_ns  at most 5 ns      1.396
ff_passives_wcs    ladder         ratio_sum        at most 0.012     0.005399
ff_passives_wcs    ladder         dnl_lsb          at most 0.5 LSB   0.07905
ff_passives_wcs    ladder         inl_lsb          at most 1 LSB     0.07512
ff_passives_wcs    ladder         monotonic        at least 1        1
ff_passives_wcs    core           pm_deg           at least 55 deg   75.55
ff_passives_wcs    core           sr_up_vus        at least 30 V/us  62.06
ff_passives_wcs    core           sr_down_vus      at least 30 V/us  45.59
ff_passives_wcs    core           settle_up_ns     at most 100 ns    35.22
ff_passives_wcs    core           settle_down_ns   at most 100 ns    38.13
ff_passives_wcs    controller     sequence_errors  at most 0         0
ff_passives_wcs    controller     bbm_errors       at most 0         0
ff_passives_wcs    controller     stray_enables    at most 0         0
=================  =============  ===============  ================  ========

Every block met every limit at every crossing (56 of 56 checks). The closest figures are the ladder's
a + b at ss_passives_bcs (0.0114 against 0.012), where the end switch is weakest against the smallest
Rf, and the shifter's slowest edge at the same crossing (3.0 ns against 5 ns). At ss_cold_vdda_high,
the crossing that the shifter was sized for, its opening edge trails the closing edge by 0.20 ns. Not
run at the crossings: the whole-macro testbenches (function, settle, wake, pdown) and the mismatch
samples.

Earlier runs
------------

The first run, before the ladder change, met all 56 checks (a + b at most 0.0107). After the fine unit
went to 8 kohm and the end switches to 24/24 um, the ladder missed at ss_passives_bcs: a + b was
0.01231 against 0.012, although DNL and INL there stayed at 0.18 and 0.17 LSB. The end switches were
widened to 27/27 um, which gives the 0.0114 above, and the whole run was repeated.
