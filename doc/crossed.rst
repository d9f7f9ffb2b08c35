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
circuits and testbenches of commit b63aa08.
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
     - 0.0
   * - ``ss_cold_hv divider --samples 0``
     - 0
     - 0.2
   * - ``ss_cold_hv bank_cap --samples 0``
     - 0
     - 0.1
   * - ``ss_cold_hv fine_dnl --samples 0``
     - 0
     - 1.3
   * - ``ss_cold_hv channel --samples 0``
     - 0
     - 5.2
   * - ``ss_cold_hv voltages --samples 0``
     - 0
     - 1.7
   * - ``ss_hot headroom --samples 0``
     - 0
     - 0.0
   * - ``ss_hot divider --samples 0``
     - 0
     - 0.2
   * - ``ss_hot bank_cap --samples 0``
     - 0
     - 0.1
   * - ``ss_hot fine_dnl --samples 0``
     - 0
     - 1.2
   * - ``ss_hot channel --samples 0``
     - 0
     - 4.6
   * - ``ss_hot voltages --samples 0``
     - 0
     - 1.8
   * - ``ss_cold_rclow headroom --samples 0``
     - 0
     - 0.0
   * - ``ss_cold_rclow divider --samples 0``
     - 0
     - 0.2
   * - ``ss_cold_rclow bank_cap --samples 0``
     - 0
     - 0.1
   * - ``ss_cold_rclow fine_dnl --samples 0``
     - 0
     - 1.3
   * - ``ss_cold_rclow channel --samples 0``
     - 0
     - 4.6
   * - ``ss_cold_rclow voltages --samples 0``
     - 0
     - 1.2
   * - ``ff_hot_lv headroom --samples 0``
     - 0
     - 0.0
   * - ``ff_hot_lv divider --samples 0``
     - 0
     - 0.2
   * - ``ff_hot_lv bank_cap --samples 0``
     - 0
     - 0.1
   * - ``ff_hot_lv fine_dnl --samples 0``
     - 0
     - 1.3
   * - ``ff_hot_lv channel --samples 0``
     - 0
     - 3.7
   * - ``ff_hot_lv voltages --samples 0``
     - 0
     - 1.2
   * - ``ff_cold headroom --samples 0``
     - 0
     - 0.0
   * - ``ff_cold divider --samples 0``
     - 0
     - 0.2
   * - ``ff_cold bank_cap --samples 0``
     - 0
     - 0.1
   * - ``ff_cold fine_dnl --samples 0``
     - 0
     - 0.9
   * - ``ff_cold channel --samples 0``
     - 0
     - 3.7
   * - ``ff_cold voltages --samples 0``
     - 0
     - 1.3
   * - ``ff_hot_rchigh headroom --samples 0``
     - 0
     - 0.0
   * - ``ff_hot_rchigh divider --samples 0``
     - 0
     - 0.2
   * - ``ff_hot_rchigh bank_cap --samples 0``
     - 0
     - 0.1
   * - ``ff_hot_rchigh fine_dnl --samples 0``
     - 0
     - 0.8
   * - ``ff_hot_rchigh channel --samples 0``
     - 0
     - 3.4
   * - ``ff_hot_rchigh voltages --samples 0``
     - 0
     - 0.9
   * - ``sf headroom --samples 0``
     - 0
     - 0.0
   * - ``sf divider --samples 0``
     - 0
     - 0.2
   * - ``sf bank_cap --samples 0``
     - 0
     - 0.1
   * - ``sf fine_dnl --samples 0``
     - 0
     - 0.9
   * - ``fs headroom --samples 0``
     - 0
     - 0.0
   * - ``fs divider --samples 0``
     - 0
     - 0.2
   * - ``fs bank_cap --samples 0``
     - 0
     - 0.1
   * - ``fs fine_dnl --samples 0``
     - 0
     - 1.1
   * - all
     - 0
     - 44.7

2. Output
=========

What signoff printed for each job follows, unchanged.

2.1 ss_cold_hv headroom --samples 0
-----------------------------------

::

    headroom ss_cold_hv: headroom_mv=-17.483, tank_cm_v=0.79643, vgs_n_mv=796.43, vsg_p_mv=971.41, vsd_switch_mv=17.544, vsd_tail_mv=104.62, vdsat_tail_mv=122.11, itail_ma=1.8868, gm_sum_ms=28.193, core_c_ff=385.88, core_g_ms=-13.153
    Not a sign-off. Schematic of tail_mirror, dco_core, tank_inductor, tank_pad; runs in build/sweeps/crossed/01_ss_cold_hv_headroom/spec

2.2 ss_cold_hv divider --samples 0
----------------------------------

::

    divider ss_cold_hv fin=2100000000.0: div_ratio=7.9989, idd_ma=1.9586, buf_swing_v=0.39478
    divider ss_cold_hv fin=2750000000.0: div_ratio=7.9991, idd_ma=1.99, buf_swing_v=0.38364
    row divider_nominal, met on the schematic: 7.99887 (at least 7.99, at most 8.01) at ss_cold_hv fin=2100000000.0; 2 values from 7.9989 to 7.9991
    Not a sign-off. Schematic of cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/02_ss_cold_hv_divider/spec

2.3 ss_cold_hv bank_cap --samples 0
-----------------------------------

::

    bank_cap ss_cold_hv: chan_unit_ff=12.358, chan_off_ff=216.45, chan_ratio=4.597, chan_q=42.691, chan_q_off=26.855, coarse_unit_ff=7.6359, coarse_off_ff=40.418, coarse_ratio=3.8338, coarse_q=43.022, coarse_q_off=23.797
    Not a sign-off. Schematic of channel_bank, coarse_bank; runs in build/sweeps/crossed/03_ss_cold_hv_bank_cap/spec

2.4 ss_cold_hv fine_dnl --samples 0
-----------------------------------

::

    fine_dnl ss_cold_hv: step_ff=0.25742, off_ff=131.34, dnl_lsb=0.076055
    row fine_dnl_nominal, met: 0.0760546 LSB (at most 0.5) at ss_cold_hv
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/04_ss_cold_hv_fine_dnl/spec

2.5 ss_cold_hv channel --samples 0
----------------------------------

::

    channel ss_cold_hv: f_low_ghz=2.1353, f_high_ghz=2.5215, lsb_max_mhz=7.7106
    row channel_low, met on the schematic: 2.13532 GHz (at most 2.3) at ss_cold_hv
    row channel_high, met on the schematic: 2.521454 GHz (at least 2.5) at ss_cold_hv
    row channel_lsb, met on the schematic: 7.710585 MHz (at most 10) at ss_cold_hv
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/crossed/05_ss_cold_hv_channel/spec

2.6 ss_cold_hv voltages --samples 0
-----------------------------------

::

    voltages ss_cold_hv: tank_swing_v=0.56412, swing_growth_pct=-0.0036339, tank_cm_v=0.57259, channel_on_v=1.8965, channel_off_v=1.8248, coarse_on_v=1.9209, coarse_off_v=1.6975, fine_on_v=1.9163, fine_off_v=1.9033, pad_v=1.8895, core_v=1.3324, mirror_v=1.9376, buffer_v=1.8961, divider_v=1.9312, tspc_v=1.9281, vmax_v=1.9376
    row device_voltage, met on the schematic: 1.93758 V (at most 1.95) at ss_cold_hv
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/crossed/06_ss_cold_hv_voltages/spec

2.7 ss_hot headroom --samples 0
-------------------------------

::

    headroom ss_hot: headroom_mv=-14.324, tank_cm_v=0.76005, vgs_n_mv=760.05, vsg_p_mv=787.9, vsd_switch_mv=24.288, vsd_tail_mv=137.76, vdsat_tail_mv=152.08, itail_ma=2.1243, gm_sum_ms=24.587, core_c_ff=381.66, core_g_ms=-11.477
    Not a sign-off. Schematic of tail_mirror, dco_core, tank_inductor, tank_pad; runs in build/sweeps/crossed/07_ss_hot_headroom/spec

2.8 ss_hot divider --samples 0
------------------------------

::

    divider ss_hot fin=2100000000.0: div_ratio=7.9984, idd_ma=1.7685, buf_swing_v=0.32496
    divider ss_hot fin=2750000000.0: div_ratio=7.9986, idd_ma=1.7962, buf_swing_v=0.31285
    row divider_nominal, met on the schematic: 7.9984 (at least 7.99, at most 8.01) at ss_hot fin=2100000000.0; 2 values from 7.9984 to 7.9986
    Not a sign-off. Schematic of cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/08_ss_hot_divider/spec

2.9 ss_hot bank_cap --samples 0
-------------------------------

::

    bank_cap ss_hot: chan_unit_ff=12.29, chan_off_ff=219.92, chan_ratio=4.5206, chan_q=29.134, chan_q_off=28.974, coarse_unit_ff=7.5922, coarse_off_ff=40.936, coarse_ratio=3.782, coarse_q=29.502, coarse_q_off=25.631
    Not a sign-off. Schematic of channel_bank, coarse_bank; runs in build/sweeps/crossed/09_ss_hot_bank_cap/spec

2.10 ss_hot fine_dnl --samples 0
--------------------------------

::

    fine_dnl ss_hot: step_ff=0.31373, off_ff=130.5, dnl_lsb=0.14259
    row fine_dnl_nominal, met: 0.142587 LSB (at most 0.5) at ss_hot
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/10_ss_hot_fine_dnl/spec

2.11 ss_hot channel --samples 0
-------------------------------

::

    channel ss_hot: f_low_ghz=2.1461, f_high_ghz=2.5313, lsb_max_mhz=7.5419
    row channel_low, met on the schematic: 2.146061 GHz (at most 2.3) at ss_hot
    row channel_high, met on the schematic: 2.531292 GHz (at least 2.5) at ss_hot
    row channel_lsb, met on the schematic: 7.541887 MHz (at most 10) at ss_hot
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/crossed/11_ss_hot_channel/spec

2.12 ss_hot voltages --samples 0
--------------------------------

::

    voltages ss_hot: tank_swing_v=0.55095, swing_growth_pct=-0.0093466, tank_cm_v=0.5784, channel_on_v=1.7192, channel_off_v=1.6614, coarse_on_v=1.749, coarse_off_v=1.5533, fine_on_v=1.735, fine_off_v=1.7243, pad_v=1.6972, core_v=1.2501, mirror_v=1.7541, buffer_v=1.7166, divider_v=1.7458, tspc_v=1.7441, vmax_v=1.7541
    row device_voltage, met on the schematic: 1.75406 V (at most 1.95) at ss_hot
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/crossed/12_ss_hot_voltages/spec

2.13 ss_cold_rclow headroom --samples 0
---------------------------------------

::

    headroom ss_cold_rclow: headroom_mv=-91.55, tank_cm_v=0.75355, vgs_n_mv=753.55, vsg_p_mv=917.52, vsd_switch_mv=8.2647, vsd_tail_mv=30.669, vdsat_tail_mv=122.22, itail_ma=0.83019, gm_sum_ms=14.853, core_c_ff=376.09, core_g_ms=-6.9466
    Not a sign-off. Schematic of tail_mirror, dco_core, tank_inductor, tank_pad; runs in build/sweeps/crossed/13_ss_cold_rclow_headroom/spec

2.14 ss_cold_rclow divider --samples 0
--------------------------------------

::

    divider ss_cold_rclow fin=2100000000.0: div_ratio=8.0001, idd_ma=1.8753, buf_swing_v=0.26538
    divider ss_cold_rclow fin=2750000000.0: div_ratio=8, idd_ma=1.8992, buf_swing_v=0.25765
    row divider_nominal, met on the schematic: 8.00008 (at least 7.99, at most 8.01) at ss_cold_rclow fin=2100000000.0; 2 values from 8 to 8.0001
    Not a sign-off. Schematic of cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/14_ss_cold_rclow_divider/spec

2.15 ss_cold_rclow bank_cap --samples 0
---------------------------------------

::

    bank_cap ss_cold_rclow: chan_unit_ff=8.4516, chan_off_ff=183.82, chan_ratio=3.8965, chan_q=54.445, chan_q_off=18.999, coarse_unit_ff=5.0468, coarse_off_ff=33.062, coarse_ratio=3.2897, coarse_q=55.868, coarse_q_off=16.473
    Not a sign-off. Schematic of channel_bank, coarse_bank; runs in build/sweeps/crossed/15_ss_cold_rclow_bank_cap/spec

2.16 ss_cold_rclow fine_dnl --samples 0
---------------------------------------

::

    fine_dnl ss_cold_rclow: step_ff=0.25692, off_ff=131.34, dnl_lsb=0.085269
    row fine_dnl_nominal, met: 0.0852694 LSB (at most 0.5) at ss_cold_rclow
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/16_ss_cold_rclow_fine_dnl/spec

2.17 ss_cold_rclow channel --samples 0
--------------------------------------

::

    channel ss_cold_rclow: f_low_ghz=2.2752, f_high_ghz=2.5756, lsb_max_mhz=5.2715
    row channel_low, met on the schematic: 2.275152 GHz (at most 2.3) at ss_cold_rclow
    row channel_high, met on the schematic: 2.575614 GHz (at least 2.5) at ss_cold_rclow
    row channel_lsb, met on the schematic: 5.271528 MHz (at most 10) at ss_cold_rclow
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/crossed/17_ss_cold_rclow_channel/spec

2.18 ss_cold_rclow voltages --samples 0
---------------------------------------

::

    voltages ss_cold_rclow: tank_swing_v=0.55117, swing_growth_pct=-0.0036285, tank_cm_v=0.54738, channel_on_v=1.7248, channel_off_v=1.6847, coarse_on_v=1.7319, coarse_off_v=1.4984, fine_on_v=1.7375, fine_off_v=1.7233, pad_v=1.7074, core_v=1.3221, mirror_v=1.7532, buffer_v=1.7143, divider_v=1.7448, tspc_v=1.7506, vmax_v=1.7532
    row device_voltage, met on the schematic: 1.75325 V (at most 1.95) at ss_cold_rclow
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/crossed/18_ss_cold_rclow_voltages/spec

2.19 ff_hot_lv headroom --samples 0
-----------------------------------

::

    headroom ff_hot_lv: headroom_mv=200.31, tank_cm_v=0.69069, vgs_n_mv=690.69, vsg_p_mv=644.79, vsd_switch_mv=27.935, vsd_tail_mv=346.59, vdsat_tail_mv=146.28, itail_ma=2.3642, gm_sum_ms=25.378, core_c_ff=375.12, core_g_ms=-10.966
    Not a sign-off. Schematic of tail_mirror, dco_core, tank_inductor, tank_pad; runs in build/sweeps/crossed/19_ff_hot_lv_headroom/spec

2.20 ff_hot_lv divider --samples 0
----------------------------------

::

    divider ff_hot_lv fin=2100000000.0: div_ratio=8.0001, idd_ma=1.9449, buf_swing_v=0.30063
    divider ff_hot_lv fin=2750000000.0: div_ratio=8.0001, idd_ma=1.9685, buf_swing_v=0.29189
    row divider_nominal, met on the schematic: 8.0001 (at least 7.99, at most 8.01) at ff_hot_lv fin=2750000000.0; 2 values from 8.0001 to 8.0001
    Not a sign-off. Schematic of cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/20_ff_hot_lv_divider/spec

2.21 ff_hot_lv bank_cap --samples 0
-----------------------------------

::

    bank_cap ff_hot_lv: chan_unit_ff=8.7139, chan_off_ff=167.16, chan_ratio=4.2842, chan_q=45.286, chan_q_off=18.426, coarse_unit_ff=5.2226, coarse_off_ff=30.407, coarse_ratio=3.5763, coarse_q=47.644, coarse_q_off=16.007
    Not a sign-off. Schematic of channel_bank, coarse_bank; runs in build/sweeps/crossed/21_ff_hot_lv_bank_cap/spec

2.22 ff_hot_lv fine_dnl --samples 0
-----------------------------------

::

    fine_dnl ff_hot_lv: step_ff=0.35421, off_ff=133.58, dnl_lsb=0.055891
    row fine_dnl_nominal, met: 0.0558913 LSB (at most 0.5) at ff_hot_lv
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/22_ff_hot_lv_fine_dnl/spec

2.23 ff_hot_lv channel --samples 0
----------------------------------

::

    channel ff_hot_lv: f_low_ghz=2.2709, f_high_ghz=2.5743, lsb_max_mhz=5.327
    row channel_low, met on the schematic: 2.27095 GHz (at most 2.3) at ff_hot_lv
    row channel_high, met on the schematic: 2.574263 GHz (at least 2.5) at ff_hot_lv
    row channel_lsb, met on the schematic: 5.327005 MHz (at most 10) at ff_hot_lv
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/crossed/23_ff_hot_lv_channel/spec

2.24 ff_hot_lv voltages --samples 0
-----------------------------------

::

    voltages ff_hot_lv: tank_swing_v=0.52923, swing_growth_pct=-0.010958, tank_cm_v=0.53731, channel_on_v=1.7286, channel_off_v=1.5298, coarse_on_v=1.7315, coarse_off_v=1.4308, fine_on_v=1.7313, fine_off_v=1.722, pad_v=1.6954, core_v=1.1748, mirror_v=1.7384, buffer_v=1.7171, divider_v=1.7443, tspc_v=1.7449, vmax_v=1.7449
    row device_voltage, met on the schematic: 1.74489 V (at most 1.95) at ff_hot_lv
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/crossed/24_ff_hot_lv_voltages/spec

2.25 ff_cold headroom --samples 0
---------------------------------

::

    headroom ff_cold: headroom_mv=218.96, tank_cm_v=0.70261, vgs_n_mv=702.61, vsg_p_mv=833.32, vsd_switch_mv=20.652, vsd_tail_mv=333.41, vdsat_tail_mv=114.46, itail_ma=2.1261, gm_sum_ms=31.742, core_c_ff=375.83, core_g_ms=-13.899
    Not a sign-off. Schematic of tail_mirror, dco_core, tank_inductor, tank_pad; runs in build/sweeps/crossed/25_ff_cold_headroom/spec

2.26 ff_cold divider --samples 0
--------------------------------

::

    divider ff_cold fin=2100000000.0: div_ratio=8, idd_ma=2.1143, buf_swing_v=0.33032
    divider ff_cold fin=2750000000.0: div_ratio=8, idd_ma=2.1399, buf_swing_v=0.32228
    row divider_nominal, met on the schematic: 7.99999 (at least 7.99, at most 8.01) at ff_cold fin=2100000000.0; 2 values from 8 to 8
    Not a sign-off. Schematic of cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/26_ff_cold_divider/spec

2.27 ff_cold bank_cap --samples 0
---------------------------------

::

    bank_cap ff_cold: chan_unit_ff=8.7583, chan_off_ff=164.72, chan_ratio=4.3497, chan_q=88.786, chan_q_off=17.073, coarse_unit_ff=5.2498, coarse_off_ff=30.049, coarse_ratio=3.6206, coarse_q=87.28, coarse_q_off=14.86
    Not a sign-off. Schematic of channel_bank, coarse_bank; runs in build/sweeps/crossed/27_ff_cold_bank_cap/spec

2.28 ff_cold fine_dnl --samples 0
---------------------------------

::

    fine_dnl ff_cold: step_ff=0.30168, off_ff=134.36, dnl_lsb=0.064015
    row fine_dnl_nominal, met: 0.0640149 LSB (at most 0.5) at ff_cold
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/28_ff_cold_fine_dnl/spec

2.29 ff_cold channel --samples 0
--------------------------------

::

    channel ff_cold: f_low_ghz=2.2626, f_high_ghz=2.5634, lsb_max_mhz=5.3489
    row channel_low, met on the schematic: 2.262563 GHz (at most 2.3) at ff_cold
    row channel_high, met on the schematic: 2.5634 GHz (at least 2.5) at ff_cold
    row channel_lsb, met on the schematic: 5.348856 MHz (at most 10) at ff_cold
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/crossed/29_ff_cold_channel/spec

2.30 ff_cold voltages --samples 0
---------------------------------

::

    voltages ff_cold: tank_swing_v=0.54224, swing_growth_pct=0.0033197, tank_cm_v=0.52127, channel_on_v=1.9005, channel_off_v=1.6782, coarse_on_v=1.9058, coarse_off_v=1.5651, fine_on_v=1.9118, fine_off_v=1.9039, pad_v=1.9003, core_v=1.2416, mirror_v=1.9194, buffer_v=1.8967, divider_v=1.9249, tspc_v=1.928, vmax_v=1.928
    row device_voltage, met on the schematic: 1.92801 V (at most 1.95) at ff_cold
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/crossed/30_ff_cold_voltages/spec

2.31 ff_hot_rchigh headroom --samples 0
---------------------------------------

::

    headroom ff_hot_rchigh: headroom_mv=365.42, tank_cm_v=0.69611, vgs_n_mv=696.11, vsg_p_mv=652, vsd_switch_mv=30.219, vsd_tail_mv=511.67, vdsat_tail_mv=146.25, itail_ma=2.5434, gm_sum_ms=26.764, core_c_ff=375.91, core_g_ms=-11.559
    Not a sign-off. Schematic of tail_mirror, dco_core, tank_inductor, tank_pad; runs in build/sweeps/crossed/31_ff_hot_rchigh_headroom/spec

2.32 ff_hot_rchigh divider --samples 0
--------------------------------------

::

    divider ff_hot_rchigh fin=2100000000.0: div_ratio=7.9997, idd_ma=2.0076, buf_swing_v=0.42258
    divider ff_hot_rchigh fin=2750000000.0: div_ratio=7.9995, idd_ma=2.0365, buf_swing_v=0.40609
    row divider_nominal, met on the schematic: 7.99953 (at least 7.99, at most 8.01) at ff_hot_rchigh fin=2750000000.0; 2 values from 7.9995 to 7.9997
    Not a sign-off. Schematic of cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/32_ff_hot_rchigh_divider/spec

2.33 ff_hot_rchigh bank_cap --samples 0
---------------------------------------

::

    bank_cap ff_hot_rchigh: chan_unit_ff=12.658, chan_off_ff=197.21, chan_ratio=5.0435, chan_q=34.343, chan_q_off=26.464, coarse_unit_ff=7.8451, coarse_off_ff=37.231, coarse_ratio=4.1608, coarse_q=35.737, coarse_q_off=23.5
    Not a sign-off. Schematic of channel_bank, coarse_bank; runs in build/sweeps/crossed/33_ff_hot_rchigh_bank_cap/spec

2.34 ff_hot_rchigh fine_dnl --samples 0
---------------------------------------

::

    fine_dnl ff_hot_rchigh: step_ff=0.35449, off_ff=133.58, dnl_lsb=0.055054
    row fine_dnl_nominal, met: 0.0550536 LSB (at most 0.5) at ff_hot_rchigh
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/34_ff_hot_rchigh_fine_dnl/spec

2.35 ff_hot_rchigh channel --samples 0
--------------------------------------

::

    channel ff_hot_rchigh: f_low_ghz=2.1294, f_high_ghz=2.5124, lsb_max_mhz=7.711
    row channel_low, met on the schematic: 2.129361 GHz (at most 2.3) at ff_hot_rchigh
    row channel_high, met on the schematic: 2.512412 GHz (at least 2.5) at ff_hot_rchigh
    row channel_lsb, met on the schematic: 7.710952 MHz (at most 10) at ff_hot_rchigh
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/crossed/35_ff_hot_rchigh_channel/spec

2.36 ff_hot_rchigh voltages --samples 0
---------------------------------------

::

    voltages ff_hot_rchigh: tank_swing_v=0.53991, swing_growth_pct=-0.010001, tank_cm_v=0.55108, channel_on_v=1.9025, channel_off_v=1.6615, coarse_on_v=1.9172, coarse_off_v=1.5836, fine_on_v=1.9104, fine_off_v=1.9022, pad_v=1.8809, core_v=1.2007, mirror_v=1.9204, buffer_v=1.9003, divider_v=1.9201, tspc_v=1.9256, vmax_v=1.9256
    row device_voltage, met on the schematic: 1.9256 V (at most 1.95) at ff_hot_rchigh
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/crossed/36_ff_hot_rchigh_voltages/spec

2.37 sf headroom --samples 0
----------------------------

::

    headroom sf: headroom_mv=42.882, tank_cm_v=0.71326, vgs_n_mv=713.26, vsg_p_mv=889.97, vsd_switch_mv=22.787, vsd_tail_mv=173.99, vdsat_tail_mv=131.11, itail_ma=2.0993, gm_sum_ms=27.229, core_c_ff=378.32, core_g_ms=-12.369
    Not a sign-off. Schematic of tail_mirror, dco_core, tank_inductor, tank_pad; runs in build/sweeps/crossed/37_sf_headroom/spec

2.38 sf divider --samples 0
---------------------------

::

    divider sf fin=2100000000.0: div_ratio=7.9999, idd_ma=1.9871, buf_swing_v=0.36207
    divider sf fin=2750000000.0: div_ratio=7.9996, idd_ma=2.0132, buf_swing_v=0.34989
    row divider_nominal, met on the schematic: 7.99961 (at least 7.99, at most 8.01) at sf fin=2750000000.0; 2 values from 7.9996 to 7.9999
    Not a sign-off. Schematic of cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/38_sf_divider/spec

2.39 sf bank_cap --samples 0
----------------------------

::

    bank_cap sf: chan_unit_ff=10.635, chan_off_ff=178.02, chan_ratio=4.7638, chan_q=47.39, chan_q_off=20.29, coarse_unit_ff=6.4791, coarse_off_ff=33.275, coarse_ratio=3.9207, coarse_q=48.827, coarse_q_off=17.986
    Not a sign-off. Schematic of channel_bank, coarse_bank; runs in build/sweeps/crossed/39_sf_bank_cap/spec

2.40 sf fine_dnl --samples 0
----------------------------

::

    fine_dnl sf: step_ff=0.34299, off_ff=131.97, dnl_lsb=0.058357
    row fine_dnl_nominal, met: 0.0583573 LSB (at most 0.5) at sf
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/40_sf_fine_dnl/spec

2.41 fs headroom --samples 0
----------------------------

::

    headroom fs: headroom_mv=88.846, tank_cm_v=0.78641, vgs_n_mv=786.41, vsg_p_mv=767.36, vsd_switch_mv=21.644, vsd_tail_mv=224.59, vdsat_tail_mv=135.74, itail_ma=2.2565, gm_sum_ms=28.353, core_c_ff=384.03, core_g_ms=-12.911
    Not a sign-off. Schematic of tail_mirror, dco_core, tank_inductor, tank_pad; runs in build/sweeps/crossed/41_fs_headroom/spec

2.42 fs divider --samples 0
---------------------------

::

    divider fs fin=2100000000.0: div_ratio=7.9999, idd_ma=1.9141, buf_swing_v=0.32972
    divider fs fin=2750000000.0: div_ratio=7.9996, idd_ma=1.9412, buf_swing_v=0.31987
    row divider_nominal, met on the schematic: 7.99957 (at least 7.99, at most 8.01) at fs fin=2750000000.0; 2 values from 7.9996 to 7.9999
    Not a sign-off. Schematic of cml_buffer, cml_div2, tspc_div4; runs in build/sweeps/crossed/42_fs_divider/spec

2.43 fs bank_cap --samples 0
----------------------------

::

    bank_cap fs: chan_unit_ff=10.219, chan_off_ff=204.11, chan_ratio=4.1542, chan_q=43.566, chan_q_off=24.905, coarse_unit_ff=6.2158, coarse_off_ff=37.205, coarse_ratio=3.506, coarse_q=44.816, coarse_q_off=21.706
    Not a sign-off. Schematic of channel_bank, coarse_bank; runs in build/sweeps/crossed/43_fs_bank_cap/spec

2.44 fs fine_dnl --samples 0
----------------------------

::

    fine_dnl fs: step_ff=0.26694, off_ff=132.92, dnl_lsb=0.082182
    row fine_dnl_nominal, met: 0.0821822 LSB (at most 0.5) at fs
    Not a sign-off. Configured netlists; runs in build/sweeps/crossed/44_fs_fine_dnl/spec
