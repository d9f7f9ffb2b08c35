..
   ===========================================================================
   dnl_swing.rst : fine DNL over the tank swing, generated
   ===========================================================================

============================
Fine DNL over the tank swing
============================

The fine_dnl testbench drives the fine array at one swing and common mode. The
tank reaches a range of swings over the channels and corners, so the array is
driven here at the least and the largest swing of that range, each at its own
common mode, from the tank swing record. The DNL is held to the
specification's 0.5 LSB, without mismatch at every corner, and over the
locked row's 12 fixed-seed samples at ss_cold.

The drawn fine_array is simulated from the extracted layout, and every other
block from its schematic with estimated wire loads.

This file is written by ``make dnl-swing`` (``tools/sweep.py``) from the
circuits and testbenches of commit 1ad363a. Edit the generator, not this
file.

1. Results
==========

The step and DNL at each corner and swing are listed below. Swing and common
mode are in volts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing a side
     - Common mode
     - Step (fF)
     - DNL (LSB)
     - DNL, worst of 12 samples (LSB)
     - Result
   * - tt
     - 0.388
     - 0.586
     - 0.3274
     - 0.06
     - not run
     - pass
   * - tt
     - 0.557
     - 0.557
     - 0.3115
     - 0.0627
     - not run
     - pass
   * - ss_cold
     - 0.388
     - 0.586
     - 0.2676
     - 0.0761
     - 0.189
     - pass
   * - ss_cold
     - 0.557
     - 0.557
     - 0.2659
     - 0.0863
     - 0.158
     - pass
   * - ff_hot
     - 0.388
     - 0.586
     - 0.3854
     - 0.051
     - not run
     - pass
   * - ff_hot
     - 0.557
     - 0.557
     - 0.3595
     - 0.057
     - not run
     - pass

2. Failures
===========

Every run met the DNL limit.

3. Cost
=======

The CPU time of each run is given below in minutes.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (min)
   * - tt, 0.388 V
     - 1.3
   * - tt, 0.557 V
     - 1.4
   * - ss_cold, 0.388 V
     - 13.4
   * - ss_cold, 0.557 V
     - 13.3
   * - ff_hot, 0.388 V
     - 1.0
   * - ff_hot, 0.557 V
     - 1.2
   * - all
     - 31.6
