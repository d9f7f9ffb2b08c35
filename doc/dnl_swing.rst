..
   ===========================================================================
   dnl_swing.rst : fine dnl over the tank swing, generated
   ===========================================================================

============================
Fine DNL over the tank swing
============================

The fine_dnl testbench drives the array at 0.53 V a side and 0.55 V common
mode at every corner. Here it runs at the least and the largest swing of the
tank over channels and corners, each at its own common mode, as measured by
make tank-swing, with 12 mismatch samples.

This file is written by ``make dnl-swing`` (``tools/sweep.py``) from the
circuits and testbenches of commit 0700818 with uncommitted changes.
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
   * - ``ss_cold fine_dnl --samples 12 --at amp=0.390 --at cm=0.585``
     - 0
     - 11.5
   * - ``ss_cold fine_dnl --samples 12 --at amp=0.557 --at cm=0.557``
     - 0
     - 11.8
   * - ``tt fine_dnl --samples 0 --at amp=0.390 --at cm=0.585``
     - 0
     - 1.2
   * - ``tt fine_dnl --samples 0 --at amp=0.557 --at cm=0.557``
     - 0
     - 1.2
   * - ``ff_hot fine_dnl --samples 0 --at amp=0.390 --at cm=0.585``
     - 0
     - 0.9
   * - ``ff_hot fine_dnl --samples 0 --at amp=0.557 --at cm=0.557``
     - 0
     - 0.8
   * - all
     - 0
     - 27.3

2. Output
=========

What signoff printed for each job follows, unchanged.

2.1 ss_cold fine_dnl --samples 12 --at amp=0.390 --at cm=0.585
--------------------------------------------------------------

::

    fine_dnl ss_cold amp=0.39 cm=0.585 mismatch: step_ff=0.2655..0.26789(sigma 0.000983), off_ff=130.8..130.82(sigma 0.00688), dnl_lsb=0.10493..0.19021(sigma 0.0271)
    fine_dnl ss_cold amp=0.39 cm=0.585: step_ff=0.26695, off_ff=130.81, dnl_lsb=0.075095
    row fine_dnl, met: 0.190207 LSB (at most 0.5) at ss_cold amp=0.39 cm=0.585 sample 3; 12 values from 0.10493 to 0.19021
    row fine_dnl_nominal, met: 0.0750951 LSB (at most 0.5) at ss_cold amp=0.39 cm=0.585
    Not a sign-off. Configured netlists; runs in build/sweeps/dnl_swing/01_ss_cold_fine_dnl/spec

2.2 ss_cold fine_dnl --samples 12 --at amp=0.557 --at cm=0.557
--------------------------------------------------------------

::

    fine_dnl ss_cold amp=0.557 cm=0.557 mismatch: step_ff=0.26478..0.26663(sigma 0.000759), off_ff=131.3..131.32(sigma 0.0073), dnl_lsb=0.08767..0.15779(sigma 0.0212)
    fine_dnl ss_cold amp=0.557 cm=0.557: step_ff=0.26593, off_ff=131.3, dnl_lsb=0.086251
    row fine_dnl, met: 0.157795 LSB (at most 0.5) at ss_cold amp=0.557 cm=0.557 sample 3; 12 values from 0.08767 to 0.15779
    row fine_dnl_nominal, met: 0.0862515 LSB (at most 0.5) at ss_cold amp=0.557 cm=0.557
    Not a sign-off. Configured netlists; runs in build/sweeps/dnl_swing/02_ss_cold_fine_dnl/spec

2.3 tt fine_dnl --samples 0 --at amp=0.390 --at cm=0.585
--------------------------------------------------------

::

    fine_dnl tt amp=0.39 cm=0.585: step_ff=0.3265, off_ff=131.94, dnl_lsb=0.059724
    row fine_dnl_nominal, met: 0.0597243 LSB (at most 0.5) at tt amp=0.39 cm=0.585
    Not a sign-off. Configured netlists; runs in build/sweeps/dnl_swing/03_tt_fine_dnl/spec

2.4 tt fine_dnl --samples 0 --at amp=0.557 --at cm=0.557
--------------------------------------------------------

::

    fine_dnl tt amp=0.557 cm=0.557: step_ff=0.31149, off_ff=132.41, dnl_lsb=0.062654
    row fine_dnl_nominal, met: 0.0626536 LSB (at most 0.5) at tt amp=0.557 cm=0.557
    Not a sign-off. Configured netlists; runs in build/sweeps/dnl_swing/04_tt_fine_dnl/spec

2.5 ff_hot fine_dnl --samples 0 --at amp=0.390 --at cm=0.585
------------------------------------------------------------

::

    fine_dnl ff_hot amp=0.39 cm=0.585: step_ff=0.38442, off_ff=133.12, dnl_lsb=0.050929
    row fine_dnl_nominal, met: 0.0509287 LSB (at most 0.5) at ff_hot amp=0.39 cm=0.585
    Not a sign-off. Configured netlists; runs in build/sweeps/dnl_swing/05_ff_hot_fine_dnl/spec

2.6 ff_hot fine_dnl --samples 0 --at amp=0.557 --at cm=0.557
------------------------------------------------------------

::

    fine_dnl ff_hot amp=0.557 cm=0.557: step_ff=0.3595, off_ff=133.54, dnl_lsb=0.057024
    row fine_dnl_nominal, met: 0.0570236 LSB (at most 0.5) at ff_hot amp=0.557 cm=0.557
    Not a sign-off. Configured netlists; runs in build/sweeps/dnl_swing/06_ff_hot_fine_dnl/spec
