..
   ===========================================================================
   mismatch.rst : coarse unit mismatch, generated
   ===========================================================================

====================
Coarse unit mismatch
====================

Each sample is one fixed-seed mismatch draw of the lone coarse bank (AC at the
tank's 0.55 V common mode, 2.4 GHz), of the fine array in the fine_dnl
testbench, and of 16 lone MIMs of the coarse unit's size (bench coarse_match).
Its figures are the MIMs' spread (mim_sigma_pct), the coarse unit and the
fine step, the scale word that a calibration of the whole banks would find,
each coarse unit's deviation from its bank's mean in fine steps, and the
largest gap (join_..._max_lsb) and overlap (join_..._min_lsb) over the 15
joins, with the whole-circuit bench's scale word 1363 before calibration and
with the calibrated word.

This file is written by ``make mismatch`` (``tools/sweep.py``) from the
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
   * - ``tt coarse_match --samples 12``
     - 0
     - 13.9
   * - ``ss_cold coarse_match --samples 12``
     - 0
     - 13.8
   * - ``ff_hot coarse_match --samples 12``
     - 0
     - 10.2
   * - all
     - 0
     - 38.0

2. Output
=========

What signoff printed for each job follows, unchanged.

2.1 tt coarse_match --samples 12
--------------------------------

::

    coarse_match tt mismatch: mim_sigma_pct=0.13707..0.21116(sigma 0.0248), coarse_unit_ff=6.3325..6.3432(sigma 0.00298), fine_step_ff=0.30338..0.3052(sigma 0.000772), scale_word=1329..1338(sigma 3.6), unit_sigma_lsb=0.020514..0.037292(sigma 0.00504), unit_worst_lsb=-0.067076..0.072239(sigma 0.0579), join_default_max_lsb=-0.32135..-0.073762(sigma 0.0778), join_default_min_lsb=-1.4095..-1.1713(sigma 0.0693), join_calibrated_max_lsb=0.64877..0.90847(sigma 0.0716), join_calibrated_min_lsb=-0.40954..-0.18435(sigma 0.0727)
    Not a sign-off. Schematic of coarse_bank; runs in build/sweeps/mismatch/01_tt_coarse_match/spec

2.2 ss_cold coarse_match --samples 12
-------------------------------------

::

    coarse_match ss_cold mismatch: mim_sigma_pct=0.13282..0.20459(sigma 0.024), coarse_unit_ff=7.6068..7.6191(sigma 0.00344), fine_step_ff=0.25575..0.25766(sigma 0.00078), scale_word=1891..1906(sigma 6.14), unit_sigma_lsb=0.027708..0.050923(sigma 0.00692), unit_worst_lsb=-0.091732..0.098894(sigma 0.0791), join_default_max_lsb=8.4759..8.8498(sigma 0.117), join_default_min_lsb=7.3503..7.6898(sigma 0.101), join_calibrated_max_lsb=0.53852..0.81217(sigma 0.0885), join_calibrated_min_lsb=-0.60414..-0.35961(sigma 0.0874)
    Not a sign-off. Schematic of coarse_bank; runs in build/sweeps/mismatch/02_ss_cold_coarse_match/spec

2.3 ff_hot coarse_match --samples 12
------------------------------------

::

    coarse_match ff_hot mismatch: mim_sigma_pct=0.14159..0.21833(sigma 0.0256), coarse_unit_ff=5.23..5.2392(sigma 0.00256), fine_step_ff=0.35345..0.35516(sigma 0.000736), scale_word=943..948(sigma 2.07), unit_sigma_lsb=0.01496..0.027702(sigma 0.00369), unit_worst_lsb=-0.049415..0.053347(sigma 0.0426), join_default_max_lsb=-6.3415..-6.1783(sigma 0.0549), join_default_min_lsb=-7.4093..-7.2365(sigma 0.0507), join_calibrated_max_lsb=0.72697..0.87989(sigma 0.0475), join_calibrated_min_lsb=-0.33552..-0.16641(sigma 0.0543)
    Not a sign-off. Schematic of coarse_bank; runs in build/sweeps/mismatch/03_ff_hot_coarse_match/spec
