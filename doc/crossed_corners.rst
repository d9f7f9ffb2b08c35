..
   ===========================================================================
   crossed_corners.rst : crossed corners of the DCO, generated
   ===========================================================================

===============
Crossed corners
===============

The locked corners pair the slow process with low supply, cold and high
passives (ss_cold), and the fast process with high supply, hot and low
passives (ff_hot). The crossings below move one of those conditions to the
other end of the specification's range, or turn the passives against the
transistors. Each block's shortest testbench runs once at each crossing,
without mismatch.

The drawn fine_array is simulated from the extracted layout, and every other
block from its schematic with estimated wire loads.

This file is written by ``make crossed`` (``tools/sweep.py``) from the circuits
and testbenches of commit 1ad363a. Edit the generator, not this file.

1. Crossings
============

The crossings are listed below. Passives are the kit's resistor and capacitor
corners, moved together.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_cold_hv
     - ss
     - 1.89
     - -20
     - high
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
   * - ss_cold_rclow
     - ss
     - 1.71
     - -20
     - low
   * - ff_hot_lv
     - ff
     - 1.71
     - 85
     - low
   * - ff_cold
     - ff
     - 1.89
     - -20
     - low
   * - ff_hot_rchigh
     - ff
     - 1.89
     - 85
     - high
   * - sf
     - sf
     - 1.80
     - 27
     - typical
   * - fs
     - fs
     - 1.80
     - 27
     - typical

2. Testbenches
==============

Each testbench stands for the block below.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Block
     - Crossings
   * - headroom
     - core stack, dco_core on tail_mirror
     - ss_cold_hv, ss_hot, ss_cold_rclow, ff_hot_lv, ff_cold, ff_hot_rchigh, sf, fs
   * - divider
     - CML buffer and dividers
     - ss_cold_hv, ss_hot, ss_cold_rclow, ff_hot_lv, ff_cold, ff_hot_rchigh, sf, fs
   * - bank_cap
     - channel and coarse banks
     - ss_cold_hv, ss_hot, ss_cold_rclow, ff_hot_lv, ff_cold, ff_hot_rchigh, sf, fs
   * - fine_dnl
     - fine array
     - ss_cold_hv, ss_hot, ss_cold_rclow, ff_hot_lv, ff_cold, ff_hot_rchigh, sf, fs
   * - channel
     - band edges of the whole oscillator
     - ss_cold_hv, ss_hot, ss_cold_rclow, ff_hot_lv, ff_cold, ff_hot_rchigh
   * - voltages
     - device voltages of the whole oscillator
     - ss_cold_hv, ss_hot, ss_cold_rclow, ff_hot_lv, ff_cold, ff_hot_rchigh

3. Results
==========

Each table gives every figure that a testbench printed at each crossing, with
the limit of the row that holds it where one does. A value marked fail misses
its row, and a run that printed no figure is a failure. Where no row holds a
testbench's figures, pass means only that every figure was printed.

3.1 headroom
------------

The figures of the headroom testbench are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_hv
     - ss_hot
     - ss_cold_rclow
     - ff_hot_lv
     - ff_cold
     - ff_hot_rchigh
     - sf
     - fs
   * - headroom_mv
     - none
     - -17.483
     - -14.324
     - -91.55
     - 200.31
     - 218.96
     - 365.42
     - 42.882
     - 88.846
   * - tank_cm_v
     - none
     - 0.79643
     - 0.76005
     - 0.75355
     - 0.69069
     - 0.70261
     - 0.69611
     - 0.71326
     - 0.78641
   * - vgs_n_mv
     - none
     - 796.43
     - 760.05
     - 753.55
     - 690.69
     - 702.61
     - 696.11
     - 713.26
     - 786.41
   * - vsg_p_mv
     - none
     - 971.41
     - 787.9
     - 917.52
     - 644.79
     - 833.32
     - 652
     - 889.97
     - 767.36
   * - vsd_switch_mv
     - none
     - 17.544
     - 24.288
     - 8.2647
     - 27.936
     - 20.652
     - 30.221
     - 22.787
     - 21.644
   * - vsd_tail_mv
     - none
     - 104.62
     - 137.76
     - 30.669
     - 346.59
     - 333.41
     - 511.67
     - 173.99
     - 224.59
   * - vdsat_tail_mv
     - none
     - 122.11
     - 152.08
     - 122.22
     - 146.28
     - 114.46
     - 146.25
     - 131.11
     - 135.74
   * - itail_ma
     - none
     - 1.8868
     - 2.1243
     - 0.83019
     - 2.3642
     - 2.1261
     - 2.5434
     - 2.0993
     - 2.2565
   * - gm_sum_ms
     - none
     - 28.193
     - 24.587
     - 14.853
     - 25.378
     - 31.742
     - 26.764
     - 27.229
     - 28.353
   * - core_c_ff
     - none
     - 385.88
     - 381.66
     - 376.09
     - 375.12
     - 375.83
     - 375.91
     - 378.32
     - 384.03
   * - core_g_ms
     - none
     - -13.153
     - -11.477
     - -6.9466
     - -10.966
     - -13.899
     - -11.559
     - -12.369
     - -12.911
   * - result
     - ..
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass

3.2 divider
-----------

The figures of the divider testbench are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_hv
     - ss_hot
     - ss_cold_rclow
     - ff_hot_lv
     - ff_cold
     - ff_hot_rchigh
     - sf
     - fs
   * - div_ratio
     - at least 7.99, at most 8.01
     - 7.9996
     - 7.9995
     - 8
     - 7.9999
     - 8
     - 7.9995
     - 7.9998
     - 7.9998
   * - idd_ma
     - none
     - 1.7749
     - 1.5769
     - 1.7287
     - 1.8043
     - 1.9449
     - 1.8475
     - 1.8401
     - 1.7551
   * - buf_swing_v
     - none
     - 0.48193
     - 0.46336
     - 0.37995
     - 0.42415
     - 0.43772
     - 0.5336
     - 0.48052
     - 0.43491
   * - result
     - ..
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass

3.3 bank_cap
------------

The figures of the bank_cap testbench are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_hv
     - ss_hot
     - ss_cold_rclow
     - ff_hot_lv
     - ff_cold
     - ff_hot_rchigh
     - sf
     - fs
   * - chan_unit_ff
     - none
     - 12.543
     - 12.482
     - 8.6184
     - 8.8498
     - 8.8885
     - 12.806
     - 10.764
     - 10.408
   * - chan_off_ff
     - none
     - 204.82
     - 207.78
     - 173.31
     - 158.59
     - 156.51
     - 187.88
     - 169.9
     - 192.22
   * - chan_ratio
     - none
     - 4.8579
     - 4.7847
     - 4.1328
     - 4.5156
     - 4.5778
     - 5.2941
     - 4.9914
     - 4.4114
   * - chan_q
     - none
     - 42.691
     - 29.134
     - 54.445
     - 45.286
     - 88.786
     - 34.343
     - 47.39
     - 43.566
   * - chan_q_off
     - none
     - 24.803
     - 26.703
     - 17.298
     - 16.996
     - 15.789
     - 24.721
     - 18.951
     - 22.741
   * - coarse_unit_ff
     - none
     - 7.7519
     - 7.7132
     - 5.1497
     - 5.3071
     - 5.3308
     - 7.9388
     - 6.5597
     - 6.3336
   * - coarse_off_ff
     - none
     - 38.68
     - 39.121
     - 31.518
     - 29.138
     - 28.834
     - 35.825
     - 32.066
     - 35.438
   * - coarse_ratio
     - none
     - 4.0062
     - 3.9575
     - 3.4508
     - 3.732
     - 3.7732
     - 4.324
     - 4.0686
     - 3.6809
   * - coarse_q
     - none
     - 43.022
     - 29.502
     - 55.868
     - 47.644
     - 87.28
     - 35.737
     - 48.827
     - 44.816
   * - coarse_q_off
     - none
     - 22.161
     - 23.813
     - 15.116
     - 14.877
     - 13.848
     - 22.128
     - 16.932
     - 19.975
   * - result
     - ..
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass

3.4 fine_dnl
------------

The figures of the fine_dnl testbench are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_hv
     - ss_hot
     - ss_cold_rclow
     - ff_hot_lv
     - ff_cold
     - ff_hot_rchigh
     - sf
     - fs
   * - step_ff
     - none
     - 0.25742
     - 0.31373
     - 0.25692
     - 0.35421
     - 0.30168
     - 0.35449
     - 0.34299
     - 0.26694
   * - off_ff
     - none
     - 131.34
     - 130.5
     - 131.34
     - 133.58
     - 134.36
     - 133.58
     - 131.97
     - 132.92
   * - dnl_lsb
     - at most 0.5 LSB
     - 0.076055
     - 0.14259
     - 0.085269
     - 0.055891
     - 0.064015
     - 0.055054
     - 0.058357
     - 0.082182
   * - result
     - ..
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass

3.5 channel
-----------

The figures of the channel testbench are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_hv
     - ss_hot
     - ss_cold_rclow
     - ff_hot_lv
     - ff_cold
     - ff_hot_rchigh
   * - f_low_ghz
     - at most 2.3 GHz
     - 2.1252
     - 2.1356
     - 2.2626
     - 2.2577
     - 2.2498
     - 2.1185
   * - f_high_ghz
     - at least 2.5 GHz
     - 2.5097
     - 2.5197
     - 2.5624
     - 2.5597
     - 2.5492
     - 2.499 fail
   * - lsb_max_mhz
     - at most 10 MHz
     - 7.7497
     - 7.6626
     - 5.3285
     - 5.4083
     - 5.4264
     - 7.7292
   * - result
     - ..
     - pass
     - pass
     - pass
     - pass
     - pass
     - fail

3.6 voltages
------------

The figures of the voltages testbench are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_hv
     - ss_hot
     - ss_cold_rclow
     - ff_hot_lv
     - ff_cold
     - ff_hot_rchigh
   * - result
     - ..
     - fail
     - fail
     - fail
     - fail
     - fail
     - fail

4. Failures
===========

The runs below failed a row or printed no figure.

- channel at ff_hot_rchigh: row channel_high missed on the schematic: 2.499001 GHz (at least 2.5) at ff_hot_rchigh
- voltages at ss_cold_hv: no figure (SIGNOFF ERROR: there is no bench voltages; there are: startup, dco, fine_step, span, channel, pushing, fine_dnl, divider, headroom, bank_cap)
- voltages at ss_hot: no figure (SIGNOFF ERROR: there is no bench voltages; there are: startup, dco, fine_step, span, channel, pushing, fine_dnl, divider, headroom, bank_cap)
- voltages at ss_cold_rclow: no figure (SIGNOFF ERROR: there is no bench voltages; there are: startup, dco, fine_step, span, channel, pushing, fine_dnl, divider, headroom, bank_cap)
- voltages at ff_hot_lv: no figure (SIGNOFF ERROR: there is no bench voltages; there are: startup, dco, fine_step, span, channel, pushing, fine_dnl, divider, headroom, bank_cap)
- voltages at ff_cold: no figure (SIGNOFF ERROR: there is no bench voltages; there are: startup, dco, fine_step, span, channel, pushing, fine_dnl, divider, headroom, bank_cap)
- voltages at ff_hot_rchigh: no figure (SIGNOFF ERROR: there is no bench voltages; there are: startup, dco, fine_step, span, channel, pushing, fine_dnl, divider, headroom, bank_cap)

5. Cost
=======

The CPU time of each run, signoff and ngspice together, is given below in minutes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - headroom
     - divider
     - bank_cap
     - fine_dnl
     - channel
     - voltages
     - all
   * - ss_cold_hv
     - 0.0
     - 0.1
     - 0.1
     - 1.0
     - 3.5
     - 0.0
     - 4.8
   * - ss_hot
     - 0.0
     - 0.1
     - 0.1
     - 1.0
     - 3.8
     - 0.0
     - 5.1
   * - ss_cold_rclow
     - 0.0
     - 0.1
     - 0.1
     - 1.1
     - 3.3
     - 0.0
     - 4.7
   * - ff_hot_lv
     - 0.0
     - 0.1
     - 0.1
     - 1.1
     - 3.5
     - 0.0
     - 4.8
   * - ff_cold
     - 0.0
     - 0.1
     - 0.1
     - 1.0
     - 3.6
     - 0.0
     - 4.9
   * - ff_hot_rchigh
     - 0.0
     - 0.1
     - 0.1
     - 0.9
     - 4.8
     - 0.0
     - 5.9
   * - sf
     - 0.0
     - 0.1
     - 0.1
     - 1.5
     - not run
     - not run
     - 1.7
   * - fs
     - 0.0
     - 0.1
     - 0.1
     - 1.2
     - not run
     - not run
     - 1.5

The whole sweep took 33.4 CPU minutes.
