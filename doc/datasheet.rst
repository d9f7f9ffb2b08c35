..
   ===========================================================================
   datasheet.rst : centerstep-dco datasheet
   ===========================================================================

==========================================
centerstep-dco, 2.30 to 2.50 GHz LC DCO
==========================================

1. Design
=========

centerstep-dco is a self-calibrating LC digitally controlled oscillator in
SKY130 for the phase path of a wideband polar transmitter (LTE 20 MHz). A
complementary cross-coupled core drives a 2 nH tank of Q 10. A six-bit binary
channel bank of MIM units sets the carrier. Two thermometer banks carry the
modulation: 15 coarse MIM units of about 6.5 fF and 64 fine MOS-capacitor
units of about 0.3 fF. The core and the three banks are drawn, each in a
common-centroid arrangement with dummies, and every bench that holds them
simulates their extracted layouts. A CML buffer, a CML divide-by-2 and a
TSPC divide-by-4 deliver DCO/8 (ckv).

The modulation code is split between the two banks by a scale word, the
coarse unit measured in fine units. On request, the start-up calibration
counts ckv edges over 1 ms windows of the 26 MHz reference at channels 0, 32
and 63, with the coarse bank full (Nb), the fine bank full (Nc) and both
empty (Na, counted twice), and computes each scale as

   scale = (64/15) (Na^2 - Nb^2) Nc^2 / ((Na^2 - Nc^2) Nb^2)

which is exact for an LC tank because 1/f^2 is linear in C. The scale of
every other channel is the quadratic through the three, so the banks join
without a gap or an overlap at every channel, after a calibration at the
operating corner and supply. The calibration takes about 15 ms.

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Contents
   * - dco_core
     - NMOS 130 um and PMOS 260 um cross-coupled pairs at minimum length,
       drawn and extracted
   * - tail_mirror
     - PMOS mirror from ibias with a PMOS enable switch in the tail, 2.3 to 2.5 mA
   * - tank_inductor, tank_pad
     - 2 nH with 3.02 ohm in series; accumulation PMOS of about 1 pF
   * - channel_bank
     - six binary bits of MIM pairs (about 11 fF a unit) with NMOS switches,
       63 units and a dummy ring, drawn and extracted
   * - coarse_bank
     - 15 thermometer MIM-pair units and a dummy ring, drawn and extracted
   * - fine_array
     - 64 thermometer MOS-capacitor units and 36 dummies, drawn and extracted
   * - cml_buffer, cml_div2, tspc_div4
     - MIM-coupled CML buffer, CML divide-by-2 and TSPC divide-by-4 to ckv
   * - mod_mapper (logic)
     - eight pipeline stages on ckv, from the signed modulation code to the
       thermometer lines, saturating at both ends
   * - cal_fsm (logic)
     - synchronisers, window timer, edge counter, sequential divider and the
       scale(ch) engine
   * - dco_model (model)
     - real-valued frequency against ch, ct and ft, with ckv edges at
       absolute times

2. Ports
========

The analog top cell is ``dco`` (circuits/dco.spice) and the logic's top is
``dco_logic`` (rtl/dco_logic.sv). The ports of the IP are listed below.
Testbenches drive every digital input through 1 kohm with 50 ps edges.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - ibias
     - input
     - bias current, 100 uA drawn out of the pin
   * - en
     - input
     - enable, active high
   * - rst_n
     - input (logic)
     - asynchronous reset of the logic, active low
   * - ref
     - input (logic)
     - 26 MHz reference clock (``refclk`` in the logic)
   * - cal_start
     - input (logic)
     - a rise requests a calibration, which runs while en is high
   * - ch[5:0]
     - input
     - channel code, binary, code 63 is the lowest frequency; passed to the
       channel bank except while calibrating (``ch_user`` in the logic)
   * - mod[9:0]
     - input (logic)
     - signed modulation code in fine steps about the channel centre, on
       ckv; a positive code raises the frequency
   * - ckv
     - output
     - DCO/8, CMOS from vss to vdd, 20 fF load
   * - cal_done, cal_error
     - output (logic)
     - calibration finished; a result refused and the default scales taken,
       or a calibration aborted by en
   * - scale_low, scale_mid, scale_high
     - output (logic)
     - calibrated scales at channels 63, 32 and 0, unsigned Q6.6, for test
   * - ct[14:0], ft[63:0]
     - internal
     - thermometer lines from the mapper to the coarse and fine banks
   * - tankp, tankn, bufp, bufn
     - analog
     - tank and buffer nodes, brought out for testbench access only

3. Operating conditions
=======================

Every row of section 5 is held at the three corners below. The passives move
with the process corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and MIMs
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.71
     - -20
     - high
   * - ff_hot
     - ff
     - 1.89
     - 85
     - low

4. Calibration and modulation
=============================

After reset the scale is 21.3 at every channel. A rise of cal_start, while
or before en is high, starts a calibration once en is high and ckv runs.
For channel codes 0, 32 and 63 in turn the logic overrides the channel and
the banks, discards one 1 ms window, and counts ckv edges in four more: Na
with both banks empty, Nb with the coarse bank full, Nc with the fine bank
full, and Na again. A calibration takes about 15 ms, after which cal_done is
asserted. The bank lines return to mod only once the calibration's override
is released in the ckv domain, and until then the banks hold the state of the
last calibration window. At the end of a calibration, refused or not, with
ckv running, the release reaches the lines one reference period and at most
12 ckv periods after cal_done rises (about 80 ns in the band), as the logic's
handshake and pipeline set it. After an abort
by en, or with ckv stopped, it waits for ckv to run and may take a few
reference periods more.

The scales are kept across en cycles until the next calibration or a reset.
The scale holds at the temperature of its calibration. The fine unit's
capacitance follows temperature, and a scale calibrated at 27 C misses the
specification's 2% gain error at -20 C and at 85 C, so a calibration is run
again after the temperature moves.

A result is refused, the default scale taken at every channel and cal_error
asserted when ckv does not start within 2 ms of en, when it stops during a
window, when Nb or Nc is less than 64 counts below Na, when the two Na differ
by more than 8, or when a scale overflows or lies outside 12 to 40. Any low
level of en aborts a calibration with cal_done and cal_error asserted and the
scales as they were, and only a new rise of cal_start starts another.

The scale at any other channel is the quadratic through the three calibrated
scales. A channel change is synchronised into the reference domain, where
the logic forms the new scale, its 16 thresholds and its centre, and the
mapper receives them as one set within 1 us. The modulation code counts fine
units about the centre, half of 15 x scale + 64 units, and codes beyond
either end saturate. The bank lines follow mod by eight ckv periods. While a
new set arrives they hold for up to three periods, so that no code is mapped
by part of one set and part of the other.

5. Results
==========

The table below gives every row of the sign-off configurations with its
worst figure over the corners (and mismatch samples where the row has them),
where it occurred and its margin to the limit. The row's text says whether
the figure comes from the model, transistors or an extracted block, and the
logic. A status of "met on the schematic" means that the blocks that are
not drawn (tail mirror, pad, buffer and dividers) are simulated from their
schematics with estimated wire loads, and the drawn ones from their
extractions. The figures come from the CI run of commit 8156fbf
(``bash .ci/run`` in a clean clone), which ended SIGNOFF PASS for every
configuration.

.. include:: datasheet_results.rst

The routed logic's worst setup slack is 0.009 ns at the slow corner and
1.439 ns at the fast one, and its worst hold slack 0.149 and 0.051 ns.

The three stretch rows are missed and gate nothing. Supply pushing (44 to
71 MHz/V against 5 MHz/V) comes from the tank pad, whose gate sits on vdd.
The full-code INL is set by the tank itself: the carrier follows 1/sqrt(C),
which bows from the end-point line over the modulation range, while the
joins between the banks add about 30 kHz. The model, fitted at channel 32,
is 0.6 to 4.9 MHz off at the middle code of channels 63 and 0, because its
C0 is fitted at one swing.

6. Curves
=========

The carrier against the channel code at the three corners comes from the
model with the parameters of the cal bench's block runs, with both
modulation banks at mid-scale.

.. image:: datasheet_channel.png

The carrier against the modulation code at channel 32 and tt, after a
calibration of the model by the logic, is shown below with its distance
from the end-point line. The sawtooth is the joins of the two banks.

.. image:: datasheet_modulation.png

The fine DNL of the extracted array at tt without mismatch, from its
large-signal capacitance at 0.53 V a side, is shown below.

.. image:: datasheet_fine_dnl.png

The differential tank voltage after enable at ss_cold, the slowest corner,
is shown below.

.. image:: datasheet_startup.png

The curves are generated by ``make plots`` (doc/plots.py), which runs the
start-up bench at ss_cold and the DNL bench at tt, and reads the model
parameters and the tt calibration that ``make model-params`` records. The
curves shown were drawn by doc/plots.py from the CI run of commit f438870:
its start-up run at ss_cold, the drawn array's DNL run at tt and the cal
bench's log at tt, with the model parameters in tests/cases. That circuit
had only the fine array drawn, and the curves were not drawn again for the
drawn tank.

7. Layout
=========

Four blocks are drawn, each by one Magic script in layout/ from the PDK's
device generators, with the shared drawing procedures of layout/draw.tcl.
Each has a sign-off configuration of its own (signoff/BLOCK.toml) that
requires zero DRC errors in Magic and in the PDK's KLayout deck, an LVS
match (Netgen) and a capacitance-only extraction, which every bench that
holds the block simulates. The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Block
     - Size (um)
     - Arrangement
   * - fine_array
     - 73 x 51
     - 64 units in the inner 8 x 8 of a 10 x 10 grid with 36 dummies,
       codes 2k and 2k + 1 point-symmetric about the centre
   * - coarse_bank
     - 126 x 116
     - 15 units and a spare in the inner 2 x 8 of a 10 x 4 grid of MIM
       pairs with a dummy ring, codes paired about the centre; each unit's
       MIMs mirrored about its axis; bias resistors in fields above and
       below the grid
   * - channel_bank
     - 208 x 276
     - 63 units and a spare in the inner 8 x 8 of a 10 x 10 grid with a
       dummy ring, each bit's centroid at the centre; each unit's bias
       resistors start beside it and fold once outside the grid
   * - dco_core
     - 28 x 29
     - NMOS row between two PMOS rows, each pair in ABBA groups of two
       fingers, so the block is its own half-turn image with tankp and
       tankn exchanged; dummy fingers at the row ends

.. image:: fine_array_layout.png

.. image:: coarse_bank_layout.png

.. image:: channel_bank_layout.png

.. image:: dco_core_layout.png

The pictures are generated by ``make doc/BLOCK_layout.png``
(doc/layout_picture.py).

The logic is placed and routed by the PDK's stock OpenROAD flow on the
sky130hd library (flow/run.sh), and is timed at the slow (ss, -40 C,
1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate, with ckv at
340 MHz and ref at 26 MHz. Synthesis maps against the slow library. The
routed logic has no violation and meets setup and hold at both corners.

8. Model
========

rtl/dco_model.sv computes

   f = 1 / (2 pi sqrt(Leff (C0 + C_ch(ch) + n_ct C_coarse + n_ft C_fine(ch))))

and toggles ckv every four tank periods at absolute real times. Its
parameters come from block runs at the corner (tools/model_params.py): the
lone coarse bank by AC at the tank's common mode, Leff from the lone
inductor, C0 from the small-signal capacitance of the whole oscillator, and
the fine unit and the channel bank at every code from large-signal runs of
the extracted blocks at three swings, interpolated to each channel's swing.
The swing and common mode at each channel come from a describing function
of the core's DC currents against the tank's loss at that channel's
frequency. Leff and C0 are then fitted to two anchors of one stepped
transient at channel 32, with every unit off and every unit on. The model
bench compares the fitted model with the oscillator at nine modulation
codes between the anchors, and at the middle code of channels 63 and 0 in
short transients of their own. The cal bench fits its parameters from the
same transient at channel 32. At channels 63 and 0 the model does not yet
hold to 150 kHz, because C0 is fitted at channel 32's swing.

9. Verification
===============

CI runs ``bash .ci/run``: the measurement scripts' tests, the model's
known-tone test, the mapper testbench, then ``signoff run`` on every
configuration in signoff/ (the oscillator and the four drawn blocks). The
logic testbench runs the calibration on the model at the recorded
parameters of every corner, and the reset test checks that no output of the
logic is unknown after reset. Four faults are planted by patches to a copy,
each a one-token slip: a TSPC stage on the wrong clock (divider row), the
coarse unit's MIMs drawn 1.96 um long in place of 2.96 um (gain-error row),
the fine bank overridden in the coarse bank's window (logic testbench), and
the fine array's supply straps joined to the wrong rails (LVS).
