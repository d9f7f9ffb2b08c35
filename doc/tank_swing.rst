..
   ===========================================================================
   tank_swing.rst : tank swing at the band ends, generated
   ===========================================================================

==========
Tank swing
==========

The fine units' capacitance follows the tank's swing and common mode, which
move with the carrier and the corner. Each row below is one whole-circuit
transient of 30 ns, measured over its last 8 ns, whose two halves agree
within 1%. The swing is the fundamental amplitude of one side,
the mean of the two, and the common mode is the mean of the two sides.

The drawn fine_array is simulated from the extracted layout, and every other
block from its schematic with estimated wire loads.

This file is written by ``make tank-swing`` (``tools/sweep.py`` and
``tools/tank_swing.py``) from the circuits and testbenches of commit
1ad363a. Edit the generator, not this file.

1. Results
==========

The carrier, swing and common mode at each end of the band are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Carrier (GHz)
     - Swing a side (V)
     - Half peak-to-peak (V)
     - Common mode (V)
   * - tt
     - channel 63, every unit on
     - 2.168
     - 0.4499
     - 0.451
     - 0.5404
   * - tt
     - channel 0, every unit off
     - 2.569
     - 0.5574
     - 0.5544
     - 0.5568
   * - ss_cold
     - channel 63, every unit on
     - 2.107
     - 0.3882
     - 0.3911
     - 0.5859
   * - ss_cold
     - channel 0, every unit off
     - 2.565
     - 0.552
     - 0.5515
     - 0.563
   * - ff_hot
     - channel 63, every unit on
     - 2.219
     - 0.4711
     - 0.4693
     - 0.5417
   * - ff_hot
     - channel 0, every unit off
     - 2.567
     - 0.5492
     - 0.5444
     - 0.5573

The least swing is 0.388 V a side at 0.586 V common mode (ss_cold,
channel 63, every unit on), and the largest is 0.557 V a side at 0.557 V
(tt, channel 0, every unit off). These set the swing variables of ``make dnl-swing``.

2. Failures
===========

Every run gave its figures.

3. Cost
=======

The CPU time of each corner's two transients is given below in minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU (min)
   * - tt
     - 4.3
   * - ss_cold
     - 4.5
   * - ff_hot
     - 3.8
   * - all
     - 12.6
