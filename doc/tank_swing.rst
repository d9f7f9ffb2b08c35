..
   ===========================================================================
   tank_swing.rst : tank swing, generated
   ===========================================================================

==========
Tank swing
==========

The fine units' capacitance follows the tank's swing and common mode, which
move with the carrier and the corner. Bench tank_swing runs the whole circuit
for 30 ns at each end of the band (low: channel 63 with every modulation unit
on; high: channel 0 with every unit off) and gives the fundamental amplitude
a side, the half peak-to-peak a side and the common mode over the last 8 ns,
whose two halves must agree within 1%.

This file is written by ``make tank-swing`` (``tools/sweep.py``) from the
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
   * - ``tt tank_swing``
     - 0
     - 4.8
   * - ``ss_cold tank_swing``
     - 0
     - 4.5
   * - ``ff_hot tank_swing``
     - 0
     - 4.8
   * - all
     - 0
     - 14.1

2. Output
=========

What signoff printed for each job follows, unchanged.

2.1 tt tank_swing
-----------------

::

    tank_swing tt: swing_low_v=0.45097, half_pp_low_v=0.45206, cm_low_v=0.54021, f_low_ghz=2.1798, swing_high_v=0.55741, half_pp_high_v=0.55445, cm_high_v=0.55672, f_high_ghz=2.5823
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/tank_swing/01_tt_tank_swing/spec

2.2 ss_cold tank_swing
----------------------

::

    tank_swing ss_cold: swing_low_v=0.38968, half_pp_low_v=0.39234, cm_low_v=0.58504, f_low_ghz=2.1168, swing_high_v=0.55278, half_pp_high_v=0.55171, cm_high_v=0.56304, f_high_ghz=2.5776
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/tank_swing/02_ss_cold_tank_swing/spec

2.3 ff_hot tank_swing
---------------------

::

    tank_swing ff_hot: swing_low_v=0.47142, half_pp_low_v=0.46976, cm_low_v=0.54176, f_low_ghz=2.232, swing_high_v=0.5487, half_pp_high_v=0.54394, cm_high_v=0.55703, f_high_ghz=2.5823
    Not a sign-off. Schematic of tank_inductor, dco_core, tail_mirror, tank_pad, channel_bank and 4 more; runs in build/sweeps/tank_swing/03_ff_hot_tank_swing/spec
