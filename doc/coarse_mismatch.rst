..
   ===========================================================================
   coarse_mismatch.rst : coarse unit mismatch in fine steps, generated
   ===========================================================================

====================
Coarse unit mismatch
====================

The coarse bank joins the fine bank at every coarse unit, so the join is as
good as each coarse unit's match to the scale word, counted in fine steps.
Each sample below is one fixed-seed mismatch draw of the lone coarse bank (AC
at the tank's 0.55 V common mode, 2.4 GHz), of the fine array in the fine_dnl
testbench (large-signal at its 0.53 V a side), and of 16 lone MIMs of the
coarse unit's size.

The drawn fine_array is simulated from the extracted layout, and every other
block from its schematic with estimated wire loads.

This file is written by ``make mismatch`` (``tools/sweep.py`` and
``tools/coarse_match.py``) from the circuits and testbenches of commit
1ad363a. Edit the generator, not this file.

1. MIM mismatch in the models
=============================

The kit's MIM model (sky130_fd_pr__cap_mim_m3_1 in the combined models that
signoff loads) scales its capacitance by one Gaussian draw an instance, with a
sigma of 0.47 % um over the square root of the plate area. The lone MIMs
below show that ngspice draws it, a new value for each instance and sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - MIM (fF)
     - Sigma (%)
   * - tt
     - 12
     - 17.410
     - 0.169
   * - ss_cold
     - 12
     - 20.683
     - 0.164
   * - ff_hot
     - 12
     - 14.513
     - 0.175

2. Coarse unit in fine steps
============================

The table below gives each coarse unit's deviation from its own bank's mean,
in that sample's mean fine step, pooled over the 15 units and the samples. The
MIMs and the NMOS switch each draw their own mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Sigma (LSB)
     - Worst (LSB)
     - Calibrated scale
   * - tt
     - 12
     - 0.029
     - 0.077
     - 21.11 to 21.23
   * - ss_cold
     - 12
     - 0.039
     - 0.105
     - 30.00 to 30.23
   * - ff_hot
     - 12
     - 0.021
     - 0.057
     - 14.98 to 15.06

3. Join between the banks
=========================

At each of the 15 joins the mapper trades one coarse unit for the fine units
below it, as many as the scale word gives. The error of the step at a join is
given in fine steps, a gap when positive and an overlap when negative, worst
over the joins and samples. Before calibration the scale word is 1363
(21.297), the word of the whole-circuit testbench.
After calibration it is the Q6.6 word of the whole coarse bank (15 units)
against the whole fine bank (64 units), and the counts' own error of 0.2 to
0.3% is left out. The mismatch part is the error after calibration less that
of ideal banks with the same word, which only rounds the fine code. An error
below -1 is a step that goes backwards.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (LSB)
     - After (LSB)
     - Mismatch part (LSB)
   * - tt
     - -1.06 to +0.25
     - -1.05 to +0.25
     - 0.189
   * - ss_cold
     - +7.82 to +9.29
     - -1.11 to +0.22
     - 0.273
   * - ff_hot
     - -7.16 to -5.94
     - -1.03 to +0.15
     - 0.101

4. Failures
===========

Every sample gave its figures.

5. Cost
=======

The CPU time of each corner's samples is given below in minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU (min)
   * - tt
     - 12.4
   * - ss_cold
     - 12.9
   * - ff_hot
     - 12.1
   * - all
     - 37.4
