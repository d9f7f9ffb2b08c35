..
   ===========================================================================
   crossed.rst : crossed corners, generated
   ===========================================================================

===============
Crossed corners
===============

The locked corners pair the slow process with low supply, cold and high
passives (ss_cold), and the fast process with high supply, hot and low
passives (ff_hot). The crossings of signoff/sweeps/crossed.toml move one of
those conditions to the other end of the specification's range (1.71 to
1.89 V, -20 to 85 C), or turn the passives against the transistors, and sf
and fs skew the process at typical conditions. Each block's shortest
testbench runs once at each crossing, without mismatch: headroom for the core
stack, divider for the buffer and dividers, bank_cap for the channel and
coarse banks, fine_dnl for the fine array, channel for the band edges and
voltages for the device voltages. The rows of signoff/dco.toml hold where
their corners allow, and signoff/sweeps/nominal.toml adds the divider and
DNL rows without mismatch.

This file is written by ``make crossed`` (``tools/sweep.py``) from the
circuits and testbenches of commit 4afb227 with uncommitted changes.
Edit the generator, not this file.

1. Runs
=======

Each job below is one call of ``signoff sim`` with the corner, bench and options
shown. A non-zero exit status means that the call failed.

.. list-table::
   :header-rows: 1

   * - Job
     - Exit status
     - CPU (min)
   * - ``ss_cold_hv headroom --samples 0``
     - 0
     - 0.1
   * - ``ss_cold_hv divider --samples 0``
     - 0
     - 0.7
   * - ``ss_cold_hv bank_cap --samples 0``
     - 0
     - 0.3
   * - ``ss_cold_hv fine_dnl --samples 0``
     - 0
     - 0.8
   * - ``ss_cold_hv channel --samples 0``
     - 0
     - 5.8
   * - ``ss_cold_hv voltages --samples 0``
     - 0
     - 3.6
   * - ``ss_hot headroom --samples 0``
     - 0
     - 0.1
   * - ``ss_hot divider --samples 0``
     - 0
     - 0.6
   * - ``ss_hot bank_cap --samples 0``
     - 0
     - 0.2
   * - ``ss_hot fine_dnl --samples 0``
     - 0
     - 0.6
   * - ``ss_hot channel --samples 0``
     - 0
     - 6.0
   * - ``ss_hot voltages --samples 0``
     - 0
     - 3.9
   * - ``ss_cold_rclow headroom --samples 0``
     - 0
     - 0.1
   * - ``ss_cold_rclow divider --samples 0``
     - 0
     - 0.7
   * - ``ss_cold_rclow bank_cap --samples 0``
     - 0
     - 0.3
   * - ``ss_cold_rclow fine_dnl --samples 0``
     - 0
     - 0.7
   * - ``ss_cold_rclow channel --samples 0``
     - 0
     - 5.4
   * - ``ss_cold_rclow voltages --samples 0``
     - 0
     - 3.3
   * - ``ff_hot_lv headroom --samples 0``
     - 0
     - 0.0
   * - ``ff_hot_lv divider --samples 0``
     - 0
     - 0.5
   * - ``ff_hot_lv bank_cap --samples 0``
     - 0
     - 0.2
   * - ``ff_hot_lv fine_dnl --samples 0``
     - 0
     - 0.6
   * - ``ff_hot_lv channel --samples 0``
     - 0
     - 5.9
   * - ``ff_hot_lv voltages --samples 0``
     - 0
     - 3.7
   * - ``ff_cold headroom --samples 0``
     - 0
     - 0.1
   * - ``ff_cold divider --samples 0``
     - 0
     - 0.7
   * - ``ff_cold bank_cap --samples 0``
     - 0
     - 0.4
   * - ``ff_cold fine_dnl --samples 0``
     - 0
     - 0.7
   * - ``ff_cold channel --samples 0``
     - 0
     - 6.6
   * - ``ff_cold voltages --samples 0``
     - 0
     - 4.4
   * - ``ff_hot_rchigh headroom --samples 0``
     - 0
     - 0.1
   * - ``ff_hot_rchigh divider --samples 0``
     - 0
     - 0.6
   * - ``ff_hot_rchigh bank_cap --samples 0``
     - 0
     - 0.3
   * - ``ff_hot_rchigh fine_dnl --samples 0``
     - 0
     - 0.9
   * - ``ff_hot_rchigh channel --samples 0``
     - 0
     - 6.6
   * - ``ff_hot_rchigh voltages --samples 0``
     - 0
     - 4.3
   * - ``sf headroom --samples 0``
     - 0
     - 0.1
   * - ``sf divider --samples 0``
     - 0
     - 0.6
   * - ``sf bank_cap --samples 0``
     - 0
     - 0.2
   * - ``sf fine_dnl --samples 0``
     - 0
     - 0.8
   * - ``fs headroom --samples 0``
     - 0
     - 0.1
   * - ``fs divider --samples 0``
     - 0
     - 0.7
   * - ``fs bank_cap --samples 0``
     - 0
     - 0.2
   * - ``fs fine_dnl --samples 0``
     - 0
     - 0.8
   * - all
     - 0
     - 73.0

2. Output
=========

What signoff printed for each job follows, unchanged.

2.1 ss_cold_hv headroom --samples 0
-----------------------------------

::

    headroom ss_cold_hv: headroom_mv=-19.974, tank_cm_v=0.79835, vgs_n_mv=798.35, vsg_p_mv=972.18, vsd_switch_mv=17.339, vsd_tail_mv=102.13, vdsat_tail_mv=122.11, itail_ma=1.8695, core_c_ff=454.53, core_g_ms=-13.087
    Not a sign-off. Schematic of tail_mirror, tank_inductor, tank_pad; runs in build/sweeps/crossed/01_ss_cold_hv_headroom/spec

2.2 ss_cold_hv divider --samples 0
----------------------------------

::

    divider ss_cold_hv fin=2100000000.0: div_ratio=7.9998, idd_ma=4.0068, buf_swing_v=0.38997
    divider ss_cold_hv fin=2750000000.0: div_ratio=7.9992, idd_ma=4.0369, buf_swing_v=0.37908
    row divider_nominal, met on the schematic: 7.9992 (at least 7.99, at most 8.01) at ss_cold_hv fin=2750000000.0; 2 values from 7.9992 to 7.9998
    Not a sign-off. Schematic of tail_mirror, cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/02_ss_cold_hv_divider/spec

2.3 ss_cold_hv bank_cap --samples 0
-----------------------------------

::

    bank_cap ss_cold_hv: chan_unit_ff=13.562, chan_off_ff=377.59, chan_ratio=3.2628, chan_q=38.529, chan_q_off=36.797, coarse_unit_ff=7.9772, coarse_off_ff=84.834, coarse_ratio=2.4105, coarse_q=41.79, coarse_q_off=21.416
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/03_ss_cold_hv_bank_cap/spec

2.4 ss_cold_hv fine_dnl --samples 0
-----------------------------------

::

    fine_dnl ss_cold_hv: step_ff=0.25742, off_ff=131.34, dnl_lsb=0.076055
    row fine_dnl_nominal, met: 0.0760546 LSB (at most 0.5) at ss_cold_hv
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/04_ss_cold_hv_fine_dnl/spec

2.5 ss_cold_hv channel --samples 0
----------------------------------

::

    channel ss_cold_hv: f_low_ghz=2.1229, f_high_ghz=2.5469, lsb_max_mhz=8.4145
    row channel_low, met on the schematic: 2.122876 GHz (at most 2.3) at ss_cold_hv
    row channel_high, met on the schematic: 2.546864 GHz (at least 2.5) at ss_cold_hv
    row channel_lsb, met on the schematic: 8.414486 MHz (at most 10) at ss_cold_hv
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/crossed/05_ss_cold_hv_channel/spec

2.6 ss_cold_hv voltages --samples 0
-----------------------------------

::

    voltages ss_cold_hv chcode=1: tank_swing_v=0.58778, swing_growth_pct=-0.085249, tank_cm_v=0.59723, channel_v=1.9314, coarse_on_v=1.9252, coarse_off_v=1.6806, fine_on_v=1.9178, fine_off_v=1.9039, pad_v=1.8993, core_v=1.354, mirror_v=1.9383, buffer_v=1.8988, divider_v=1.93, tspc_v=1.928, vmax_v=1.9383
    voltages ss_cold_hv chcode=62: tank_swing_v=0.44475, swing_growth_pct=-0.01658, tank_cm_v=0.5423, channel_v=1.9128, coarse_on_v=1.9132, coarse_off_v=1.5362, fine_on_v=1.9075, fine_off_v=1.9, pad_v=1.8226, core_v=1.259, mirror_v=1.9275, buffer_v=1.8961, divider_v=1.9356, tspc_v=1.9284, vmax_v=1.9356
    row device_voltage, met on the schematic: 1.93827 V (at most 1.95) at ss_cold_hv chcode=1; 2 values from 1.9356 to 1.9383
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/crossed/06_ss_cold_hv_voltages/spec

2.7 ss_hot headroom --samples 0
-------------------------------

::

    headroom ss_hot: headroom_mv=-16.898, tank_cm_v=0.76206, vgs_n_mv=762.07, vsg_p_mv=788.69, vsd_switch_mv=24.06, vsd_tail_mv=135.18, vdsat_tail_mv=152.08, itail_ma=2.1112, core_c_ff=450.27, core_g_ms=-11.444
    Not a sign-off. Schematic of tail_mirror, tank_inductor, tank_pad; runs in build/sweeps/crossed/07_ss_hot_headroom/spec

2.8 ss_hot divider --samples 0
------------------------------

::

    divider ss_hot fin=2100000000.0: div_ratio=7.9998, idd_ma=4.0986, buf_swing_v=0.32569
    divider ss_hot fin=2750000000.0: div_ratio=7.9993, idd_ma=4.1256, buf_swing_v=0.31317
    row divider_nominal, met on the schematic: 7.99928 (at least 7.99, at most 8.01) at ss_hot fin=2750000000.0; 2 values from 7.9993 to 7.9998
    Not a sign-off. Schematic of tail_mirror, cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/08_ss_hot_divider/spec

2.9 ss_hot bank_cap --samples 0
-------------------------------

::

    bank_cap ss_hot: chan_unit_ff=13.49, chan_off_ff=380.63, chan_ratio=3.2329, chan_q=26.295, chan_q_off=39.162, coarse_unit_ff=7.9405, coarse_off_ff=85.144, coarse_ratio=2.3989, coarse_q=28.704, coarse_q_off=22.293
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/09_ss_hot_bank_cap/spec

2.10 ss_hot fine_dnl --samples 0
--------------------------------

::

    fine_dnl ss_hot: step_ff=0.31373, off_ff=130.5, dnl_lsb=0.14259
    row fine_dnl_nominal, met: 0.142587 LSB (at most 0.5) at ss_hot
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/10_ss_hot_fine_dnl/spec

2.11 ss_hot channel --samples 0
-------------------------------

::

    channel ss_hot: f_low_ghz=2.1283, f_high_ghz=2.5481, lsb_max_mhz=8.311
    row channel_low, met on the schematic: 2.128337 GHz (at most 2.3) at ss_hot
    row channel_high, met on the schematic: 2.548122 GHz (at least 2.5) at ss_hot
    row channel_lsb, met on the schematic: 8.311009 MHz (at most 10) at ss_hot
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/crossed/11_ss_hot_channel/spec

2.12 ss_hot voltages --samples 0
--------------------------------

::

    voltages ss_hot chcode=1: tank_swing_v=0.5689, swing_growth_pct=-0.12465, tank_cm_v=0.5908, channel_v=1.7632, coarse_on_v=1.7551, coarse_off_v=1.5264, fine_on_v=1.7355, fine_off_v=1.7249, pad_v=1.7058, core_v=1.2684, mirror_v=1.7536, buffer_v=1.7169, divider_v=1.7452, tspc_v=1.7442, vmax_v=1.7632
    voltages ss_hot chcode=62: tank_swing_v=0.42911, swing_growth_pct=-0.2772, tank_cm_v=0.53778, channel_v=1.7354, coarse_on_v=1.7388, coarse_off_v=1.3849, fine_on_v=1.7261, fine_off_v=1.721, pad_v=1.6153, core_v=1.1164, mirror_v=1.7446, buffer_v=1.7164, divider_v=1.7464, tspc_v=1.7514, vmax_v=1.7514
    row device_voltage, met on the schematic: 1.76323 V (at most 1.95) at ss_hot chcode=1; 2 values from 1.7514 to 1.7632
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/crossed/12_ss_hot_voltages/spec

2.13 ss_cold_rclow headroom --samples 0
---------------------------------------

::

    headroom ss_cold_rclow: headroom_mv=-92.464, tank_cm_v=0.75475, vgs_n_mv=754.75, vsg_p_mv=917.45, vsd_switch_mv=8.0443, vsd_tail_mv=29.758, vdsat_tail_mv=122.22, itail_ma=0.80907, core_c_ff=444.09, core_g_ms=-6.82
    Not a sign-off. Schematic of tail_mirror, tank_inductor, tank_pad; runs in build/sweeps/crossed/13_ss_cold_rclow_headroom/spec

2.14 ss_cold_rclow divider --samples 0
--------------------------------------

::

    divider ss_cold_rclow fin=2100000000.0: div_ratio=8.0001, idd_ma=2.7974, buf_swing_v=0.25644
    divider ss_cold_rclow fin=2750000000.0: div_ratio=8, idd_ma=2.8209, buf_swing_v=0.24962
    row divider_nominal, met on the schematic: 8.00007 (at least 7.99, at most 8.01) at ss_cold_rclow fin=2100000000.0; 2 values from 8 to 8.0001
    Not a sign-off. Schematic of tail_mirror, cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/14_ss_cold_rclow_divider/spec

2.15 ss_cold_rclow bank_cap --samples 0
---------------------------------------

::

    bank_cap ss_cold_rclow: chan_unit_ff=9.2251, chan_off_ff=342.07, chan_ratio=2.699, chan_q=48.683, chan_q_off=31.832, coarse_unit_ff=5.0876, coarse_off_ff=77.831, coarse_ratio=1.9805, coarse_q=55.109, coarse_q_off=24.033
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/15_ss_cold_rclow_bank_cap/spec

2.16 ss_cold_rclow fine_dnl --samples 0
---------------------------------------

::

    fine_dnl ss_cold_rclow: step_ff=0.25692, off_ff=131.34, dnl_lsb=0.085269
    row fine_dnl_nominal, met: 0.0852694 LSB (at most 0.5) at ss_cold_rclow
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/16_ss_cold_rclow_fine_dnl/spec

2.17 ss_cold_rclow channel --samples 0
--------------------------------------

::

    channel ss_cold_rclow: f_low_ghz=2.2726, f_high_ghz=2.6023, lsb_max_mhz=5.7692
    row channel_low, met on the schematic: 2.272586 GHz (at most 2.3) at ss_cold_rclow
    row channel_high, met on the schematic: 2.602332 GHz (at least 2.5) at ss_cold_rclow
    row channel_lsb, met on the schematic: 5.769159 MHz (at most 10) at ss_cold_rclow
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/crossed/17_ss_cold_rclow_channel/spec

2.18 ss_cold_rclow voltages --samples 0
---------------------------------------

::

    voltages ss_cold_rclow chcode=1: tank_swing_v=0.57852, swing_growth_pct=-0.21371, tank_cm_v=0.55264, channel_v=1.7395, coarse_on_v=1.7353, coarse_off_v=1.4781, fine_on_v=1.739, fine_off_v=1.724, pad_v=1.7181, core_v=1.3444, mirror_v=1.7539, buffer_v=1.7178, divider_v=1.7476, tspc_v=1.7505, vmax_v=1.7539
    voltages ss_cold_rclow chcode=62: tank_swing_v=0.48682, swing_growth_pct=-1.6325, tank_cm_v=0.52399, channel_v=1.7291, coarse_on_v=1.7291, coarse_off_v=1.3664, fine_on_v=1.7317, fine_off_v=1.721, pad_v=1.6758, core_v=1.2813, mirror_v=1.7488, buffer_v=1.7145, divider_v=1.7477, tspc_v=1.7507, vmax_v=1.7507
    row device_voltage, met on the schematic: 1.75392 V (at most 1.95) at ss_cold_rclow chcode=1; 2 values from 1.7507 to 1.7539
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/crossed/18_ss_cold_rclow_voltages/spec

2.19 ff_hot_lv headroom --samples 0
-----------------------------------

::

    headroom ff_hot_lv: headroom_mv=203.34, tank_cm_v=0.68857, vgs_n_mv=688.57, vsg_p_mv=643.71, vsd_switch_mv=28.108, vsd_tail_mv=349.62, vdsat_tail_mv=146.28, itail_ma=2.3676, core_c_ff=444.38, core_g_ms=-10.988
    Not a sign-off. Schematic of tail_mirror, tank_inductor, tank_pad; runs in build/sweeps/crossed/19_ff_hot_lv_headroom/spec

2.20 ff_hot_lv divider --samples 0
----------------------------------

::

    divider ff_hot_lv fin=2100000000.0: div_ratio=8.0001, idd_ma=4.5636, buf_swing_v=0.30628
    divider ff_hot_lv fin=2750000000.0: div_ratio=8.0001, idd_ma=4.5869, buf_swing_v=0.29701
    row divider_nominal, met on the schematic: 8.00014 (at least 7.99, at most 8.01) at ff_hot_lv fin=2750000000.0; 2 values from 8.0001 to 8.0001
    Not a sign-off. Schematic of tail_mirror, cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/20_ff_hot_lv_divider/spec

2.21 ff_hot_lv bank_cap --samples 0
-----------------------------------

::

    bank_cap ff_hot_lv: chan_unit_ff=9.4389, chan_off_ff=328.34, chan_ratio=2.8111, chan_q=40.78, chan_q_off=32.589, coarse_unit_ff=5.2036, coarse_off_ff=76.055, coarse_ratio=2.0263, coarse_q=47.03, coarse_q_off=24.445
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/21_ff_hot_lv_bank_cap/spec

2.22 ff_hot_lv fine_dnl --samples 0
-----------------------------------

::

    fine_dnl ff_hot_lv: step_ff=0.35421, off_ff=133.58, dnl_lsb=0.055891
    row fine_dnl_nominal, met: 0.0558913 LSB (at most 0.5) at ff_hot_lv
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/22_ff_hot_lv_fine_dnl/spec

2.23 ff_hot_lv channel --samples 0
----------------------------------

::

    channel ff_hot_lv: f_low_ghz=2.2628, f_high_ghz=2.5899, lsb_max_mhz=5.8098
    row channel_low, met on the schematic: 2.262753 GHz (at most 2.3) at ff_hot_lv
    row channel_high, met on the schematic: 2.589865 GHz (at least 2.5) at ff_hot_lv
    row channel_lsb, met on the schematic: 5.809751 MHz (at most 10) at ff_hot_lv
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/crossed/23_ff_hot_lv_channel/spec

2.24 ff_hot_lv voltages --samples 0
-----------------------------------

::

    voltages ff_hot_lv chcode=1: tank_swing_v=0.5456, swing_growth_pct=-0.074358, tank_cm_v=0.53111, channel_v=1.7394, coarse_on_v=1.7369, coarse_off_v=1.3822, fine_on_v=1.7317, fine_off_v=1.7227, pad_v=1.705, core_v=1.1902, mirror_v=1.7403, buffer_v=1.7184, divider_v=1.7524, tspc_v=1.7448, vmax_v=1.7524
    voltages ff_hot_lv chcode=62: tank_swing_v=0.46702, swing_growth_pct=-0.16304, tank_cm_v=0.50838, channel_v=1.7286, coarse_on_v=1.7292, coarse_off_v=1.3008, fine_on_v=1.7252, fine_off_v=1.7197, pad_v=1.656, core_v=1.0731, mirror_v=1.7353, buffer_v=1.7169, divider_v=1.7523, tspc_v=1.7449, vmax_v=1.7523
    row device_voltage, met on the schematic: 1.75243 V (at most 1.95) at ff_hot_lv chcode=1; 2 values from 1.7523 to 1.7524
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/crossed/24_ff_hot_lv_voltages/spec

2.25 ff_cold headroom --samples 0
---------------------------------

::

    headroom ff_cold: headroom_mv=222.11, tank_cm_v=0.70047, vgs_n_mv=700.47, vsg_p_mv=832.18, vsd_switch_mv=20.779, vsd_tail_mv=336.57, vdsat_tail_mv=114.46, itail_ma=2.1298, core_c_ff=445.3, core_g_ms=-13.921
    Not a sign-off. Schematic of tail_mirror, tank_inductor, tank_pad; runs in build/sweeps/crossed/25_ff_cold_headroom/spec

2.26 ff_cold divider --samples 0
--------------------------------

::

    divider ff_cold fin=2100000000.0: div_ratio=8, idd_ma=4.4442, buf_swing_v=0.33004
    divider ff_cold fin=2750000000.0: div_ratio=8, idd_ma=4.4695, buf_swing_v=0.32208
    row divider_nominal, met on the schematic: 8.00002 (at least 7.99, at most 8.01) at ff_cold fin=2100000000.0; 2 values from 8 to 8
    Not a sign-off. Schematic of tail_mirror, cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/26_ff_cold_divider/spec

2.27 ff_cold bank_cap --samples 0
---------------------------------

::

    bank_cap ff_cold: chan_unit_ff=9.4799, chan_off_ff=326.43, chan_ratio=2.8296, chan_q=79.284, chan_q_off=30.825, coarse_unit_ff=5.2214, coarse_off_ff=75.892, coarse_ratio=2.032, coarse_q=85.857, coarse_q_off=23.615
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/27_ff_cold_bank_cap/spec

2.28 ff_cold fine_dnl --samples 0
---------------------------------

::

    fine_dnl ff_cold: step_ff=0.30168, off_ff=134.36, dnl_lsb=0.064015
    row fine_dnl_nominal, met: 0.0640149 LSB (at most 0.5) at ff_cold
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/28_ff_cold_fine_dnl/spec

2.29 ff_cold channel --samples 0
--------------------------------

::

    channel ff_cold: f_low_ghz=2.2614, f_high_ghz=2.5878, lsb_max_mhz=5.7902
    row channel_low, met on the schematic: 2.261402 GHz (at most 2.3) at ff_cold
    row channel_high, met on the schematic: 2.587835 GHz (at least 2.5) at ff_cold
    row channel_lsb, met on the schematic: 5.790166 MHz (at most 10) at ff_cold
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/crossed/29_ff_cold_channel/spec

2.30 ff_cold voltages --samples 0
---------------------------------

::

    voltages ff_cold chcode=1: tank_swing_v=0.5641, swing_growth_pct=-0.036062, tank_cm_v=0.52695, channel_v=1.9128, coarse_on_v=1.9094, coarse_off_v=1.5233, fine_on_v=1.9132, fine_off_v=1.9134, pad_v=1.9095, core_v=1.2621, mirror_v=1.9217, buffer_v=1.8994, divider_v=1.936, tspc_v=1.9492, vmax_v=1.9492
    voltages ff_cold chcode=62: tank_swing_v=0.49672, swing_growth_pct=-0.090955, tank_cm_v=0.50147, channel_v=1.9075, coarse_on_v=1.9043, coarse_off_v=1.4429, fine_on_v=1.9065, fine_off_v=1.8998, pad_v=1.8769, core_v=1.186, mirror_v=1.916, buffer_v=1.8982, divider_v=1.9369, tspc_v=1.9282, vmax_v=1.9369
    row device_voltage, met on the schematic: 1.94918 V (at most 1.95) at ff_cold chcode=1; 2 values from 1.9369 to 1.9492
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/crossed/30_ff_cold_voltages/spec

2.31 ff_hot_rchigh headroom --samples 0
---------------------------------------

::

    headroom ff_hot_rchigh: headroom_mv=368.47, tank_cm_v=0.69398, vgs_n_mv=693.98, vsg_p_mv=650.9, vsd_switch_mv=30.398, vsd_tail_mv=514.72, vdsat_tail_mv=146.25, itail_ma=2.5466, core_c_ff=445.23, core_g_ms=-11.579
    Not a sign-off. Schematic of tail_mirror, tank_inductor, tank_pad; runs in build/sweeps/crossed/31_ff_hot_rchigh_headroom/spec

2.32 ff_hot_rchigh divider --samples 0
--------------------------------------

::

    divider ff_hot_rchigh fin=2100000000.0: div_ratio=7.9998, idd_ma=4.8982, buf_swing_v=0.44968
    divider ff_hot_rchigh fin=2750000000.0: div_ratio=7.9998, idd_ma=4.9277, buf_swing_v=0.43149
    row divider_nominal, met on the schematic: 7.9998 (at least 7.99, at most 8.01) at ff_hot_rchigh fin=2100000000.0; 2 values from 7.9998 to 7.9998
    Not a sign-off. Schematic of tail_mirror, cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/32_ff_hot_rchigh_divider/spec

2.33 ff_hot_rchigh bank_cap --samples 0
---------------------------------------

::

    bank_cap ff_hot_rchigh: chan_unit_ff=13.81, chan_off_ff=361.31, chan_ratio=3.4081, chan_q=31.219, chan_q_off=38.196, coarse_unit_ff=8.1196, coarse_off_ff=82.609, coarse_ratio=2.4743, coarse_q=34.734, coarse_q_off=22.057
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/33_ff_hot_rchigh_bank_cap/spec

2.34 ff_hot_rchigh fine_dnl --samples 0
---------------------------------------

::

    fine_dnl ff_hot_rchigh: step_ff=0.35449, off_ff=133.58, dnl_lsb=0.055054
    row fine_dnl_nominal, met: 0.0550536 LSB (at most 0.5) at ff_hot_rchigh
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/34_ff_hot_rchigh_fine_dnl/spec

2.35 ff_hot_rchigh channel --samples 0
--------------------------------------

::

    channel ff_hot_rchigh: f_low_ghz=2.1142, f_high_ghz=2.5297, lsb_max_mhz=8.4178
    row channel_low, met on the schematic: 2.114216 GHz (at most 2.3) at ff_hot_rchigh
    row channel_high, met on the schematic: 2.529679 GHz (at least 2.5) at ff_hot_rchigh
    row channel_lsb, met on the schematic: 8.417757 MHz (at most 10) at ff_hot_rchigh
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/crossed/35_ff_hot_rchigh_channel/spec

2.36 ff_hot_rchigh voltages --samples 0
---------------------------------------

::

    voltages ff_hot_rchigh chcode=1: tank_swing_v=0.5545, swing_growth_pct=-0.09648, tank_cm_v=0.55905, channel_v=1.926, coarse_on_v=1.923, coarse_off_v=1.5515, fine_on_v=1.9109, fine_off_v=1.903, pad_v=1.8889, core_v=1.2145, mirror_v=1.9218, buffer_v=1.9011, divider_v=1.9297, tspc_v=1.9256, vmax_v=1.9297
    voltages ff_hot_rchigh chcode=62: tank_swing_v=0.43691, swing_growth_pct=-0.18847, tank_cm_v=0.52309, channel_v=1.9129, coarse_on_v=1.9114, coarse_off_v=1.4281, fine_on_v=1.9025, fine_off_v=1.9001, pad_v=1.8085, core_v=1.0437, mirror_v=1.9146, buffer_v=1.8997, divider_v=1.9298, tspc_v=1.9256, vmax_v=1.9298
    row device_voltage, met on the schematic: 1.9298 V (at most 1.95) at ff_hot_rchigh chcode=62; 2 values from 1.9297 to 1.9298
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/crossed/36_ff_hot_rchigh_voltages/spec

2.37 sf headroom --samples 0
----------------------------

::

    headroom sf: headroom_mv=42.157, tank_cm_v=0.709, vgs_n_mv=709, vsg_p_mv=894.98, vsd_switch_mv=22.751, vsd_tail_mv=173.27, vdsat_tail_mv=131.11, itail_ma=2.0979, core_c_ff=447.37, core_g_ms=-12.383
    Not a sign-off. Schematic of tail_mirror, tank_inductor, tank_pad; runs in build/sweeps/crossed/37_sf_headroom/spec

2.38 sf divider --samples 0
---------------------------

::

    divider sf fin=2100000000.0: div_ratio=8, idd_ma=4.2606, buf_swing_v=0.35776
    divider sf fin=2750000000.0: div_ratio=8, idd_ma=4.2874, buf_swing_v=0.34615
    row divider_nominal, met on the schematic: 7.99997 (at least 7.99, at most 8.01) at sf fin=2100000000.0; 2 values from 8 to 8
    Not a sign-off. Schematic of tail_mirror, cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/38_sf_divider/spec

2.39 sf bank_cap --samples 0
----------------------------

::

    bank_cap sf: chan_unit_ff=11.562, chan_off_ff=341.03, chan_ratio=3.1359, chan_q=42.761, chan_q_off=32.529, coarse_unit_ff=6.5892, coarse_off_ff=78.997, coarse_ratio=2.2512, coarse_q=47.756, coarse_q_off=21.668
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/39_sf_bank_cap/spec

2.40 sf fine_dnl --samples 0
----------------------------

::

    fine_dnl sf: step_ff=0.34299, off_ff=131.97, dnl_lsb=0.058357
    row fine_dnl_nominal, met: 0.0583573 LSB (at most 0.5) at sf
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/40_sf_fine_dnl/spec

2.41 fs headroom --samples 0
----------------------------

::

    headroom fs: headroom_mv=89.427, tank_cm_v=0.7907, vgs_n_mv=790.7, vsg_p_mv=762.47, vsd_switch_mv=21.665, vsd_tail_mv=225.17, vdsat_tail_mv=135.74, itail_ma=2.2573, core_c_ff=453.04, core_g_ms=-12.927
    Not a sign-off. Schematic of tail_mirror, tank_inductor, tank_pad; runs in build/sweeps/crossed/41_fs_headroom/spec

2.42 fs divider --samples 0
---------------------------

::

    divider fs fin=2100000000.0: div_ratio=8, idd_ma=4.4094, buf_swing_v=0.33395
    divider fs fin=2750000000.0: div_ratio=8, idd_ma=4.4372, buf_swing_v=0.32392
    row divider_nominal, met on the schematic: 7.99998 (at least 7.99, at most 8.01) at fs fin=2750000000.0; 2 values from 8 to 8
    Not a sign-off. Schematic of tail_mirror, cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/42_fs_divider/spec

2.43 fs bank_cap --samples 0
----------------------------

::

    bank_cap fs: chan_unit_ff=11.192, chan_off_ff=364.17, chan_ratio=2.9361, chan_q=39.182, chan_q_off=36.752, coarse_unit_ff=6.3902, coarse_off_ff=81.947, coarse_ratio=2.1697, coarse_q=43.86, coarse_q_off=23.826
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/43_fs_bank_cap/spec

2.44 fs fine_dnl --samples 0
----------------------------

::

    fine_dnl fs: step_ff=0.26694, off_ff=132.92, dnl_lsb=0.082182
    row fine_dnl_nominal, met: 0.0821822 LSB (at most 0.5) at fs
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/44_fs_fine_dnl/spec
