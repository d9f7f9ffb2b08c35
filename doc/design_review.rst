..
   ===========================================================================
   design_review.rst : findings against the plan and where each is covered
   ===========================================================================

=======================
Design review findings
=======================

1. Findings on the plan
=======================

The plan was reviewed before design started, by reading and hand calculation
only. Each finding below is a failing case that the reviewers worked through,
with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The least span over the 64 channel codes falls to 38 to 40 MHz at
       ff_hot and channel 63 with a 5.5 fF coarse unit.
     - serious
     - Coarse unit of 6.4 fF, budgeted at channel 63 with the kit's MIM law.
     - ``mod_span`` row, span bench
   * - R2
     - Channel 0 reaches only 2.487 to 2.496 GHz at the high-capacitance
       corner once the MIM law and the inductor's series R are counted.
     - serious
     - Tank pad of 1.45 pF and the budget redone with both effects.
     - ``channel_high`` row, channel bench
   * - R3
     - A plain count ratio reads the coarse-to-fine scale 2 to 3% low,
       because of the tank's curvature.
     - serious
     - Scale from the inverse squares of the counts, which are linear in C.
     - ``cal_gain_error`` row and a unit test of the formula
       (tests/test_scale_formula.py)
   * - R4
     - The calibration cannot run as drawn: no code gives coarse 0 and
       fine 64, a window can open before the DCO runs, and a dead DCO divides
       by zero.
     - serious
     - The mapper has an override input (built). The calibration waits for
       ckv, discards one window and refuses a bad result with cal_error.
     - ``logic_bench`` row: dead ckv, late start, drift between the Na
       windows; reset test
   * - R5
     - Rounding each half period of the model's ckv to 1 ps shifts the count
       by about 90 per window and the scale by 3.8%.
     - serious
     - Edge times kept as absolute reals, timescale 1 ps / 1 fs.
     - known-tone test of the model's ckv (tests/test_dco_model.py)
   * - R6
     - ckv reaches 331 MHz at channel 0 and modulation at the bottom of the
       code range, above the logic's 313 MHz and the divider's rating.
     - serious
     - Logic timed at 340 MHz, cml_div2 qualified to 2.70 GHz at ss_cold,
       division ratio measured at the highest frequency.
     - ``function`` row (dco bench, channel 0 with all units off), divider
       bench at 2.75 GHz, ``flow_slack`` row
   * - R7
     - A Q5.6 scale and a 9-bit code cannot hold the slow corner's scale or
       its 490 codes.
     - serious
     - scale is Q6.6 and mod is 10 bits.
     - mapper testbench at scales 12 to 40, with codes past both ends
   * - R8
     - Sized for 110 kHz at typical, the fine step falls to 96 to 102 kHz at
       ss_cold, because the fine unit's threshold moves more than the
       core's.
     - serious
     - Fine unit W sized for 120 kHz at ss_cold at the channel nearest
       2.30 GHz.
     - ``fine_step`` row at ss_cold
   * - R9
     - A model with Leff alone leaves the core's additive large-signal
       capacitance as an error that uses up 150 kHz across the range.
     - serious
     - Leff and C0 fitted from two anchor transients outside the nine
       compared codes.
     - ``model_agreement`` row
   * - R10
     - A two-stage mapper misses 313 MHz with a 5% derate by about 1.5 ns.
     - serious
     - Thresholds registered, three stages (subtract, select, decode).
     - ``flow_slack`` row. The mapper now has eight stages (design note
       6.14)
   * - R11
     - fine_dnl at a 2 ps step costs 22 minutes a corner.
     - minor
     - The driven array runs at a 5 ps step.
     - fine_dnl bench, CI time in the README
   * - R12
     - Gear lowers an oscillator's frequency by (w h)^2/3, 303 ppm at 2 ps.
     - minor
     - Each bench states its method, and frequencies are compared only
       within the same settings.
     - freq.py known-tone tests, bench headers
   * - R13
     - outp and outn named both the tank and the buffer output.
     - minor
     - Tank nodes tankp and tankn, buffer outputs bufp and bufn.
     - top netlist
   * - R14
     - A 250 ns start-up window cannot show a settled swing, other
       transients had no defined start, and codes past the range could wrap.
     - minor
     - 300 ns start-up record with a settled-swing test, a 50 mV kick
       elsewhere, and a saturating mapper.
     - startup bench, freq.py settling tests, mapper testbench

2. Cases from the second review
===============================

A second reading of the plan gave three more cases. Each was checked by the
shortest run that shows it, or, for a part not yet built then, written into
that part's rule below. All three are built and covered now.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A scale calibrated at one channel is kept at every channel. The fine
       unit's capacitance depends on the swing, which rises with the carrier.
       The fine_dnl bench at tt gives 0.3045 fF a unit at 0.53 V a side and
       0.3092 fF at 0.60 V, so the fine step grows by 1.6% for 13% more
       swing, against the 5% fall the case estimated. The swing rises 19%
       from channel 63 to channel 0 (channel bench, tt). The error is under
       the 2% limit but takes most of it.
     - serious
     - Rule for the calibration: calibrate near both band ends at start-up
       and interpolate the scale by channel; the model takes the fine
       capacitance at each channel's swing, and gain error is judged after
       a channel change.
     - ``cal_gain_error`` row (cal bench, every corner, worst of the 64
       channel codes), closed. The first calibration at channels 0 and 63
       missed by 4.69% at ss_cold, where the fine unit is smallest near
       channel 36, so channel 32 is calibrated too (design note 6.1)
   * - S2
     - The calibration cannot tell a disabled oscillator from a dead one. A
       time-out before en rises keeps the default scale for ever, while
       waiting leaves cal_done low for ever if the DCO never starts.
     - serious
     - Rule for the calibration: en is synchronised into it, it stays idle
       while en is low, and each rise of en starts a calibration with its
       dead-ckv time-out. The logic bench tests a late enable and a
       re-enable.
     - ``logic_bench`` row (logic testbench at every corner's parameters:
       request with en low, late enable, en glitch in a window, burst
       enables, dead ckv), closed. A calibration is requested by cal_start
       and runs while en is high, so a disabled oscillator is never taken
       for a dead one
   * - S3
     - The top code is 15 x scale + 64, which moves from 304 to 490 with the
       corner and cannot be read by the user, so a user who centres at a
       fixed code clips by up to 2 MHz.
     - serious
     - The modulation code is signed about the channel centre: the mapper
       adds half of (15 x scale + 64) units, and a positive code raises the
       frequency.
     - ``reach_up`` and ``reach_down`` rows (dco bench, at least 20 MHz each
       way at channel 63, every corner), mapper testbench

3. Findings on the first circuit
================================

The first whole circuit was reviewed by reading its netlists and benches and
by short runs of its own benches at other operating points. Each finding is
kept as a row or a recorded make target that fails on that circuit and passes
after the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ff_hot, channel 0 with both modulation banks off, an off channel
       unit's bottom plate peaks at about 2.39 V and an off coarse unit's at
       about 2.30 V while the switch gate is at 0 V, above the 1.95 V that the
       PDK allows across a 1.8 V device.
     - serious
     - The bias inverters of the channel and coarse banks pull the off
       plates to 0.55 of vdd from a res_high_po divider with a 0.5 pF MIM.
       The plates stay between 0.60 and 1.73 V. The TSPC divider and the
       converter's output inverters, whose floating nodes overshoot the
       rails, run from a 0.9 x vdd logic supply.
     - ``device_voltage`` row (voltages bench, every corner): 2.51 V at
       ff_hot on the first circuit, 1.926 V now
   * - V2
     - The divider chain was qualified at a 0.8 V input common mode. At the
       tank's 0.55 V and ss_cold it stops counting at 2.50 GHz with 0.45 V a
       side, while the whole circuit swings about 0.40 V a side at the
       lowest carrier.
     - serious
     - The buffer's inputs are coupled through 0.13 pF MIMs and biased at
       0.55 of vdd. The divider bench drives the chain at 0.58 V common mode
       and 0.272 V a side, 70% of the least swing (0.390 V at ss_cold,
       channel 63, every modulation unit on).
     - ``divider_ratio`` row (2.10 and 2.75 GHz, 12 mismatch samples, every
       corner): no count in any run at ss_cold on the first circuit, 7.9982
       to 8.0000 now. ``function`` row at both ends of the part
   * - V3
     - CI took 38 minutes and about 250 CPU minutes of simulation. Each
       64-code AC sweep of the lone channel bank sat in the whole-DCO deck
       and re-solved its operating point at every code.
     - minor
     - The lone bank runs in a deck of its own (benches/channel_cap.sp)
       beside the channel, span and fine step transients, the start-up
       record is 150 ns, and the configurations run side by side.
     - CPU minutes per bench in the README, from the CI run
   * - V4
     - fine_dnl drives the array at one swing, 0.53 V a side, while the
       tank's swing ranges from about 0.40 to 0.55 V a side over channels
       and corners.
     - minor
     - The DNL is run at the least and the largest swing once, as a make
       target whose results are recorded.
     - ``make dnl-swing``, recorded in doc/dnl_swing.rst

4. Findings on the second plan
==============================

The plan's second revision (start-up calibration at both band ends, channel
override, swing-dependent model) was read by hand calculation only. Each
finding below is covered by a row or a testbench case. The logic testbench
runs every case at the model parameters of tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A calibration started at every rise of en. A 1 ms burst never
       reaches its channel, because the override holds channel 0 until
       the first window ends.
     - serious
     - A rise of cal_start requests a calibration, which runs while en is
       high. The scales are kept across en cycles, and ch and mod pass
       straight through outside a calibration.
     - ``logic_bench``: request with en low, burst enables after a
       calibration (channel reached within 1 us, scales kept),
       re-request. Whole-circuit dco bench: cal_start low, ch passed
       through
   * - W2
     - Thresholds registered once do not follow a channel change, ch is
       asynchronous to ckv, and the recompute does not fit one 340 MHz
       stage.
     - serious
     - ch is synchronised twice into the reference domain and taken after
       two equal reads. An engine on the reference recomputes scale(ch),
       the 16 thresholds and the centre in 12 periods and hands them to
       the mapper as one set, whose lines hold while the set arrives
       (design notes 6.14 and 6.16).
     - ``logic_bench``: calibration at channel 0, moves to 63 and back,
       a channel change between two ckv samples (0 failures at every
       corner's parameters, CI run of commit 57ceb65). The mapper's
       testbench: a set on the move (no mixed output). ``flow_slack``
       (CI run of commit 57ceb65)
   * - W3
     - A gain error taken from whole-bank spans reads 2.6 to 3.8% off, and
       the calibration channels test nothing.
     - serious
     - The gain error is |scale(ch) / r(ch) - 1| against the model's coarse
       unit over its fine unit at each channel's swing, worst over all 64
       channel codes.
     - ``cal_gain_error`` (cal bench)
   * - W4
     - An en low pulse shorter than a ref period is missed by the
       synchroniser and moves a scale by about 2% with no cal_error.
     - serious
     - Any low level of en clears the en synchroniser asynchronously and
       aborts the calibration (X2).
     - ``logic_bench``: en glitch shorter than a ref period inside a window
   * - W5
     - A fine bank at a quarter of its strength wraps a 12-bit quotient to
       a plausible scale, and a reversed bank passes a magnitude divider.
     - serious
     - A result is refused unless Nb and Nc lie at least 64 counts below
       Na, and on overflow or a scale outside 12 to 40.
     - ``logic_bench``: dead, reversed and quarter-strength fine bank
   * - W6
     - fine_dnl and separate model transients take the CI budget to 200 to
       220 CPU minutes.
     - minor
     - The model's nine codes and two anchors share one stepped transient,
       and every simulation uses the KLU solver (design note 6.4).
     - CPU minutes per bench in the README, from the CI run of commit
       57ceb65: about 135 CPU minutes of simulation, tests and builds, and
       22 minutes of wall time

5. Findings on the calibrated circuit
=====================================

The calibrated circuit was read by three reviewers who had no part in it (one
for the circuits and benches, one for the logic, model and flow, one for the
documents), and four cases were run with the project's own benches at points
that CI did not use. Each finding is now held by a row, a testbench case or a
recorded make target that fails on that circuit and passes after the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ff_hot, channel 1, coarse 1 and fine 1, en falling: a device of
       the divide-by-2's reset NAND sees 2.05 V and a channel switch 1.97 V,
       because the tank's common mode drops and the MIMs drag the nodes with
       it. The device-voltage record held only the rise of en.
     - serious
     - The NAND's series stack has en at the bottom and ready at the top, so
       the fall of en no longer pulls the inner node below ground under a
       gate at vdd. Each channel unit has two plate pull-downs, as the
       coarse unit has. The record holds the fall of en, and a supply ramp
       is a make target.
     - ``device_voltage`` row (voltages bench, channels 1 and 62, every
       corner), 2.049 V on the calibrated circuit at ff_hot, 1.938 V now
       (design note 7.1). ``make supply-ramp``, recorded in
       doc/supply_ramp.rst
   * - X2
     - cal_start, en low in the first point, then 1 ms bursts of en: each
       burst restarts the calibration, ch goes to 0 and the banks empty,
       and cal_done stays low.
     - serious
     - An abort by en ends the calibration with cal_done and cal_error high
       and the scales as they were. Only a new rise of cal_start starts
       another.
     - ``logic_bench``: abort then six bursts at channel 40, en glitch in
       an Nb window. The testbench counts 28 failures at the tt parameters
       on the calibrated circuit's logic and none now (design note 7.2)
   * - X3
     - cal_done rises and the override drops about 0.5 us before the new
       threshold set reaches the mapper.
     - medium
     - The calibration waits in a state of its own until the engine has
       formed the set from the new scales and the mapper has answered, and
       a refusal does the same with the default set.
     - ``logic_bench``: a check at every rise of cal_done
   * - X4
     - The cal and inl rows ran on block parameters without the anchor fit,
       and the fitted model was compared at channel 32 alone.
     - serious (verification)
     - The cal bench fits Leff and C0 as the model bench does, from the same
       stepped transient at channel 32. The channel bank enters the model
       at every code from large-signal runs at three swings, interpolated
       to each channel's swing. The model bench also compares the fitted
       model at the middle code of channels 63 and 0, each in a transient of
       its own from its own common mode (design note 7.10). There the model
       is off by more than a megahertz, because C0 is fitted at channel 32's
       swing while the rest of the tank's large-signal capacitance moves
       with the swing. Open: ``model_agreement`` still takes the nine codes
       at channel 32 alone, and the other channels stand in
       signoff/pending.
     - ``model_agreement`` (channel 32), the stretch row ``model_channels``
       (channels 63 and 0), ``cal_gain_error``, ``inl``
   * - X5
     - The divider row took bias_n from an ideal source into a stand-in
       diode.
     - medium
     - The divider bench instantiates tail_mirror from ibias and en, with
       the core at its balanced point as the tail's load.
     - ``divider_ratio`` (12 samples, every corner)
   * - X6
     - Start-up was shown only at channel 32 with the banks at mid-scale.
     - medium
     - Start-up at channel 63 with every coarse and fine unit on, the core
       drawn and extracted.
     - ``core_startup`` row of the drawn core's configuration
   * - X7
     - A 250 ns ckv stall in an Nc window moves the scale by about 7% with
       no cal_error, and a cal_start pulse shorter than a reference period
       is lost.
     - medium
     - A Gray count of ckv edges is read every reference period, and a
       period with fewer than four refuses the result. cal_start sets a
       flag asynchronously, which holds until its synchroniser has taken it.
     - ``logic_bench``: a 250 ns stall in an Nc window, a 10 ns request
   * - X8
     - The logic fault replaced four operands and the layout fault added a
       special case for one code.
     - low
     - The logic fault puts the fine bank's override in the coarse bank's
       window (one token). The layout fault joins the fine array's supply
       straps to the wrong rails (one token).
     - their faults: ``logic_bench`` and the fine array's ``lvs``
   * - X9
     - The flow listed slew, capacitance and fanout violators without
       counting them.
     - low
     - The timing script counts them into ``route_violations``.
     - ``flow_routed``

6. Findings on the third plan
=============================

Sections 9 and 10 of the plan's third revision were read by one reviewer by
hand calculation and a Python model of the MASH. The two findings below bear
on the drawn tank. The others (a MIM pad, the MASH's timing, its fraction,
its noise and the mode change) belong to later work and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y2
     - The pad alone cannot hold 1% at both band edges at every crossing:
       channel 0 is lowest at ff_hot_rchigh (2.5124 GHz) and channel 63
       highest at ss_cold_rclow (2.2752 GHz), a ratio of 1.104 where 1.109
       is needed.
     - serious
     - The channel unit's MIMs grow from 3.57 to 3.75 um, and the pad's
       width re-centres the band on the extracted tank (design note 7.8).
     - ``channel_low`` and ``channel_high`` rows, ``make crossed``,
       recorded in doc/crossed.rst: 2.5297 GHz at ff_hot_rchigh and
       2.2726 GHz at ss_cold_rclow
   * - Y3
     - The additions of the plan cost 225 to 230 CPU minutes against 200.
     - serious
     - The supply ramp is a make target and the coarse bank's record is
       short. The model's other channels needed transients of their own
       (design note 7.10).
     - CPU minutes per bench in the README, from the CI run of commit
       8156fbf: 74 minutes and 461.9 CPU minutes against 30 and 200, so the
       budget is missed and stands in signoff/pending

7. Findings on the documents
============================

The finding below changed the documents alone, and the circuit and the logic
stayed as they were.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The datasheet restarted an aborted calibration at the next rise of
       en, and the documents omitted the override's release after cal_done
       and the scale's drift with temperature.
     - medium
     - Datasheet and README corrected.
     - no testbench
