..
   ===========================================================================
   supply_ramp.rst : supply ramp, generated
   ===========================================================================

===========
Supply ramp
===========

The device_voltage row records the enable step and the fall of en. Here the
supply itself rises from 0 V to the corner's level in 20 ns with en, ibias
and the code lines following it (channel 1, coarse 1, fine 1), and the
record runs on for 20 ns. The largest voltage between two terminals of any
1.8 V device is held to the same 1.95 V by the row device_voltage_ramp of
signoff/sweeps/supply_ramp.toml.

This file is written by ``make supply-ramp`` (``tools/sweep.py``) from the
circuits and testbenches of commit 695ce44 with uncommitted changes.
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
   * - ``tt supply_ramp``
     - 0
     - 3.6
   * - ``ss_cold supply_ramp``
     - 0
     - 3.3
   * - ``ff_hot supply_ramp``
     - 0
     - 3.6
   * - all
     - 0
     - 10.6

2. Output
=========

What signoff printed for each job follows, unchanged.

2.1 tt supply_ramp
------------------

::

    supply_ramp tt: tank_swing_v=0.5734, swing_growth_pct=-0.0053189, tank_cm_v=0.58266, channel_v=1.8268, coarse_on_v=1.823, coarse_off_v=1.1196, fine_on_v=1.823, fine_off_v=1.8033, pad_v=1.7973, core_v=1.2211, mirror_v=1.8309, buffer_v=1.7932, divider_v=1.8165, tspc_v=1.8374, vmax_v=1.8374
    row device_voltage_ramp, met on the schematic: 1.83739 V (at most 1.95) at tt
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/supply_ramp/01_tt_supply_ramp/spec

2.2 ss_cold supply_ramp
-----------------------

::

    supply_ramp ss_cold: tank_swing_v=0.57161, swing_growth_pct=-0.14901, tank_cm_v=0.57604, channel_v=1.746, coarse_on_v=1.7415, coarse_off_v=0.89964, fine_on_v=1.7379, fine_off_v=1.716, pad_v=1.7127, core_v=1.3303, mirror_v=1.7512, buffer_v=1.71, divider_v=1.7292, tspc_v=1.75, vmax_v=1.7512
    row device_voltage_ramp, met on the schematic: 1.75118 V (at most 1.95) at ss_cold
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/supply_ramp/02_ss_cold_supply_ramp/spec

2.3 ff_hot supply_ramp
----------------------

::

    supply_ramp ff_hot: tank_swing_v=0.56125, swing_growth_pct=-0.0080171, tank_cm_v=0.57743, channel_v=1.9102, coarse_on_v=1.9099, coarse_off_v=1.2883, fine_on_v=1.9094, fine_off_v=1.8925, pad_v=1.8797, core_v=1.1598, mirror_v=1.9108, buffer_v=1.85, divider_v=1.8952, tspc_v=1.9258, vmax_v=1.9258
    row device_voltage_ramp, met on the schematic: 1.92576 V (at most 1.95) at ff_hot
    Not a sign-off. Schematic of tank_inductor, tail_mirror, tank_pad, cml_buffer, cml_div2 and 1 more; runs in build/sweeps/supply_ramp/03_ff_hot_supply_ramp/spec
