..
   ===========================================================================
   design_notes.rst : design failures met, with cause and fix
   ===========================================================================

=============
Design notes
=============

1. Core and bias
================

1.1 Stack headroom at ss_cold
-----------------------------

At ss_cold the NMOS and PMOS thresholds add up to 1.66 V of the 1.71 V
supply, so before oscillation starts the tail mirror leaves saturation. The
headroom bench reads -92 mV and 0.83 mA of tail current at the balanced
operating point. The core was widened (NMOS 130 um, PMOS 260 um) and the PMOS
bodies were tied to the tail to remove their body effect, which leaves about
1.5 times the tank loss as start-up conductance. Once the oscillation grows
the tank common mode falls to 0.55 V and the tail recovers to 2.33 mA. The
startup bench covers this case at every corner.

1.2 Tank pad with its gate on the tank
--------------------------------------

The first pad had its gate on the tank. While oscillating the tank falls to
about 0.05 V, below the accumulation knee, and the pad capacitance spread from
1338 to 1570 fF over the corners, about 60 MHz of band. The pad was turned
round, with its gate on vdd and its well, source and drain on the tank. The
spread is now 1365 to 1374 fF. The price is supply pushing, because the gate
follows vdd.

1.3 Tank pad Q
--------------

At L = 0.5 um the pad's Q was 33. Q scales as 1/L^2, so L was cut to 0.35 um
(Q about 50). At 0.25 um the capacitance moved 1.3% over the corners.

1.4 Slow enable
---------------

Switching the mirror gate took 70 ns at ss_cold, because the 100 uA
reference slewed several picofarads of tail gate. The gate now stays biased
and a 400 um PMOS in the tail drain switches the current. Tail settling is
8 to 11 ns. A 200 um switch dropped 40 mV, so it was doubled.

1.5 Tail ratio
--------------

A ratio of 25 gave 2.12 mA, because of channel-length modulation at the tail's
lower Vsd. The tail has 29 units. The bias_n copy gave 88 uA through a 4 um
switch, so the switch and the copy were widened.

1.6 Band centred low
--------------------

The first whole-circuit run oscillated at 2.324 GHz at channel 32 with the
modulation banks off, about 0.1 GHz low. The core adds about 380 fF against
the 280 fF of the plan, and the channel bank's off capacitance is 182 fF. The
tank pad was cut from 45 to 39 units a side.

1.7 Band moved down by the drawn array
--------------------------------------

The extracted fine array adds about 52 fF of differential wiring load to the
tank, and the V1 and V2 repairs added about 7 MHz more. Channel 0 at ss_cold
fell from 2.5565 to about 2.516 GHz, inside the 20 MHz margin kept for the
integration error of the absolute rows. The tank pad went from 39 to 38
units a side, which gives 2.5347 GHz for channel 0 at ss_cold and
2.2547 GHz for channel 63 at ff_hot (channel bench). Before that step the
crossed corner ff_hot_rchigh (fast, hot, 1.89 V, high passives) read
2.4990 GHz for channel 0, and after it 2.5124 GHz.

1.8 Enable inverter pulled below vss
------------------------------------

The gate-drain charge of the 400 um tail switch pulled en_b to -66 mV at
start-up, 1.956 V across the enable inverter at ff_hot. The inverter's NMOS is
now 10 um wide, which gives 1.921 V.

2. Banks
========

2.1 MOS pull-ups loading the tank
---------------------------------

An on PMOS pull-up is a few tens of kilohms at the bottom plate, which gave an
off unit a Q of 2 to 5. The plates are now biased through 150 kohm
res_high_po from one inverter a bit (channel) or a unit (coarse).

2.2 Unit steps 20% small
------------------------

The switch's off capacitance, about 2.9 fF differential, subtracts from the
step. The MIMs were enlarged from 21 to 27 fF in the channel bank and from
12.8 to about 16 fF in the coarse bank.

2.3 Slow coarse turn-on
-----------------------

Through 150 kohm alone a coarse unit took about 10 ns to turn fully on. Two
0.42 um pull-downs gated by ct now discharge the plates directly.

2.4 Fine step at the real tank bias
-----------------------------------

The fine unit was first sized at a 0.8 V tank common mode and 0.4 V a side,
which gave 0.304 fF at W = 1.2 um. The core holds the tank at 0.55 V with
0.53 V a side, and there the same unit gives 0.175 fF, about 84 kHz at
2.30 GHz. W was raised to 2.0 um, and the fine_dnl and bank_cap benches now
drive the array at the core's own bias.

2.5 False DNL in the driven array
---------------------------------

The fine_dnl bench first showed 0.10 to 0.15 LSB that repeated every two or
three codes. The code slot was not a whole number of time steps, so each code
saw another time grid. The step is now a period over 84 and the slot is 1.5
periods. A settle of a quarter period left a step error that alternated with
the switching phase, so half a period is used.

2.6 Off plates above the device rating
--------------------------------------

At ff_hot the off channel plates peaked at 2.51 V and the coarse plates at
2.39 V against a switch gate at 0 V. The bias inverters held the plates at
vdd, and the MIM added both the tank swing and the common-mode step at
enable. The pull-ups now take their source and well from a level of 0.55 of
vdd, made by a res_high_po divider in each bank and held by a 0.5 pF MIM. The
plates stay between 0.60 and 1.73 V at every corner, start-up included, and
the higher off capacitance moved channel 0 down by about 7 MHz.

3. Buffer and dividers
======================

3.1 Starved CML buffer
----------------------

The buffer's input pair, DC-coupled to the tank, needs most of the common
mode as Vgs, so its tail has almost no headroom at balance and the pair
conducts near the tank peaks. Its crossings stay correct. The pair was
widened to 12 um, and a shared load resistor sets the output level from the
measured mean current.

3.2 Divider latch loop collapsing
---------------------------------

At tt, and at ff_hot with a 0.65 V common mode, the clock pair sat in triode
on a weak clock swing and the loop settled at its symmetric state. The
buffer's shared load resistor lowers the clock pair's level, the clock pair
is 10 um, the hold pair 8 um, and the tail 0.6 mA.

3.3 Converter dead at ss_cold
-----------------------------

Source followers in the CML-to-CMOS converter need two Vgs drops, which do not
fit under 1.71 V. The converter's pair now takes the latch outputs through
50 fF MIM capacitors, with its gates biased from bias_n.

3.4 Idle current with en low
----------------------------

The first reset pull-downs drew 0.86 mA while en was low. They are now 0.42 um
wide at L = 0.5 um (0.2 mA).

3.5 Divider starved at the tank's own common mode
-------------------------------------------------

Driven at 0.54 V common mode and 0.28 V a side (70% of the least tank swing),
the chain counted in none of 24 runs at ss_cold, with 0.16 V of buffer
swing, because the DC-coupled pair's tail had no headroom. The inputs are
now coupled through 0.13 pF MIMs and biased at 0.6 of vdd through 30 kohm,
with a 0.6 mA tail. All 72 runs of the divider row lie between 7.9983 and
8.0000, and at ss_cold the chain still divides at 0.14 V a side.

3.6 TSPC floating nodes past the rails
--------------------------------------

With the plates repaired, the TSPC divider still put 2.106 V across its
devices at ff_hot, because clock coupling pushes its floating nodes 0.15 to
0.2 V past the rails. More node capacitance (up to 9 fF), reordered stacks,
slower clock edges and a static master-slave stage all stayed above 1.95 V.
The converter's output inverters and the TSPC stages now run from a logic
supply of 0.9 of vdd, made by a res_high_po divider with a 1.4 pF MOS decap,
and the worst TSPC pair is 1.90 V at ff_hot.

3.7 Start control kicked at enable
----------------------------------

The en edge kicked reset to 1.944 V, and the converter's tail start pulled
slice to -60 mV (1.950 V). A 9 fF MIM on each node brought them to 1.924 V
and 1.919 V.

3.8 Logic supply settling
-------------------------

With a 2.7 pF decap the logic supply settled its 0.1 V load step with a
2.6 ns time constant, and the ckv period drifted, so the divider read 8.0085
at ss_cold and 2.75 GHz. The decap is 1.4 pF, and the divider bench counts
edges from 15 ns.

3.9 ckv short of the chip supply
--------------------------------

Once the TSPC ran from the logic supply, ckv's high level stopped 0.18 V
short of vdd, although it clocks logic on vdd. The last inverter now runs
from vdd. Its input stops 0.1 of vdd short of that supply, which leaves the
PMOS below threshold, and the device voltage row reads 1.924 V at ff_hot.

3.10 Buffer gates past the rating at a crossed corner
-----------------------------------------------------

At ss and 1.89 V (ss_cold_hv) the buffer's input gates reached 1.971 V
against vss during start-up. They sat at 0.6 of vdd through 30 kohm, and the
common-mode step at enable and the tank's overshoot rode on that level. The
gates are now biased at 0.55 of vdd through 10 kohm, which clears the step in
1.3 ns, and read 1.896 V there.

3.11 ckv kicked past vdd
------------------------

With ckv's last inverter on vdd, its input's edge kicked ckv 55 mV past vdd
at ss_cold_hv (1.946 V across the inverter). A stage of half the width made
it worse (1.966 V), so the stage was doubled to 2 um and 4 um, which gives
1.928 V.

4. Benches and logic
====================

4.1 Initial condition through the inductor
------------------------------------------

A 50 mV .ic across the tank is held through the operating point, where the
inductor is a short, so it put 16 mA in the inductor. Transients now start
with a 110 fC differential current pulse into the tank at 1 ns, about 50 mV.

4.2 Vector ports wider than 32 bits in d_cosim
----------------------------------------------

With Icarus, d_cosim swapped the 32-bit words of the 64-bit ft port and
dropped the upper one. The whole-circuit bench runs the mapper through a
wrapper whose fine output leaves in two 32-bit halves.

4.3 Time step too small at the first code change
------------------------------------------------

The whole-circuit bench stopped with a time step of 2.5e-24 s at 15.5 ns,
when the mapper first drove 79 lines at once through bridges with 50 ps edges
under gear. With 200 ps edges, close to a standard cell's into a bank line,
the run goes through.

4.4 Measures printed as figures
-------------------------------

Every .meas printed a "name = value" line, which sign-off reads as a figure.
Measures that are not figures are sent to /dev/null, and a failed one leaves
a preset value that stops the figure from printing.

4.5 Channel changes settle through the bias resistors
-----------------------------------------------------

The first whole-circuit run measured the centre at channel 63 about 4 MHz
high, 7 ns after the channel code changed. The channel bank's bottom plates
settle through 150 kohm, and the carrier was still falling. The bank is not
switched during modulation, so the bench now gives a channel change 15 ns
before it measures.

4.6 Simulation cost of the whole circuit
----------------------------------------

The whole circuit costs about 10 ms a time point at tt (4014 points in 42 s
of analysis, 2.6 Newton iterations a point), and each netlist reset costs
about 20 s of parsing. A trrandom noise source with a 5 ps step more than
doubled the points, and the first 300 ns startup record did not finish in
30 minutes. The noise now comes from a seeded PWL over the first 40 ns only,
benches that compare frequencies use a 4 ps ceiling, and the channel bank's
capacitance is read from a lone bank with alter in place of a reset for
each code.

4.7 Lone bank sweep beside the whole oscillator
-----------------------------------------------

The channel and span decks swept the lone channel bank by AC beside the whole
DCO, and each AC point re-solved the whole deck's operating point. The sweep
is now its own deck (benches/channel_cap.sp), run by the channel, span and
fine step benches in the corner's folder. The channel bench costs 3.6 CPU
minutes at tt.

4.8 Coarser time grid in fine_dnl
---------------------------------

A step of a 42nd of a period, in place of an 84th, cut the run by only 22%
and raised the DNL at tt from 0.04 to 0.09 LSB to 0.16 to 0.24 LSB over the
same 12 samples, an error of the grid. The 84th was kept.

4.9 Start-up record longer than its figure
------------------------------------------

The start-up record ran 300 ns for a swing that reaches 90% in 19 ns at
ss_cold. Cut to 150 ns, the same record gives the same t90 to 0.1 ps, and the
settled-swing test still compares the last 50 ns with the 50 ns before.

4.10 Fine step channel guesses
------------------------------

The fine step bench ran its stepped transients at two guessed channels and
ran again at the nearest channels where the guess missed, which it did by
one code at tt (four 50 ns runs, 8.2 CPU minutes). Two 20 ns anchors at
mid-scale now locate the channels first, and the stepped runs use 8 ns
phases (5.7 CPU minutes at tt, the same figures).

4.11 Probes inside the extracted array
--------------------------------------

The extracted array is flat, and signoff maps a probe written with
schematic names only where the drawn cell is the bench's own instance. The
voltages bench reaches the array through the whole oscillator, so it names
the extracted nets (xunit0_shared). The dummies' shared nodes carry no
label, and a dummy is biased exactly as an off unit, which the bench probes.

5. Layout
=========

5.1 Tank rails facing across units
----------------------------------

The first array placed every unit with tankp on the left, so each tankn rail
ran 0.3 um from the next unit's tankp rail over the full 51 um. Extraction gave
46.7 fF between tankp and tankn and about 97 fF of differential load. Every
other column is now mirrored, so facing rails carry one net, and the coupling
fell to 5 fF.

5.2 Unequal load at the array edges
-----------------------------------

With every other column mirrored, both outer rails were tankp, next to the vdd
straps, which gave 108.8 fF on tankp against 102.1 fF on tankn. The right half
is now the left's mirror with the nets swapped, and a 2 um gap separates the
two opposite rails at the centre. The nets then carried 105.1 and 105.6 fF.

5.3 Merged rails
----------------

Filling the space between two same-net rails into one 0.9 um rail raised the
load to 110 fF a net, because Magic already screens facing edges and the wider
metal crosses more thermometer tracks. The merge was reverted, and narrowing
the rails from 0.3 to 0.2 um lowered the load from 105 to 99.5 fF.

5.4 Well overlap in the driver
------------------------------

The pull-down's p-well overlapped the pull-up's n-well by 25 nm, and Magic's
GDS writer reported that parent and child disagreed on NWELL. The pull-up
moved 50 nm away.

5.5 Generator scale
-------------------

With ``units microns`` set before the kit's device generators were called,
they drew at the wrong scale (contacts under 0.17 um). The script keeps
Magic's internal units and gives coordinates with a um suffix.

5.6 Magic's exit status
-----------------------

Magic returns 0 after an error in its script. The make rule removes the GDS
first and fails if none is written.

6. Model, calibration and logic
===============================

6.1 Fine unit not monotonic in the channel
------------------------------------------

The first calibration measured the scale at channels 0 and 63 and
interpolated linearly between them. The cal bench read a gain error of 4.69%
at ss_cold (channel 30), against 0.82% at tt and 0.25% at ff_hot. Towards
channel 63 the tank swing falls and its common mode rises, and at ss_cold the
two effects give the fine unit a minimum near channel 36. The drawn array
alone confirms it (fine_dnl bench at ss_cold): 0.2697 fF a unit at channel
0's swing and common mode (0.541 V, 0.565 V), 0.2528 fF at channel 32's
(0.474 V, 0.555 V) and 0.2610 fF at channel 63's (0.409 V, 0.576 V). The
calibration now also measures channel 32, and scale(ch) is the quadratic
through the three points. On the model's parameters the interpolation then
misses by at most 0.11% (ss_cold), against 1.25% for a piecewise-linear line
through the same three points.

6.2 Logic left unknown by a reset that starts low
-------------------------------------------------

In the first whole-circuit run with the logic in d_cosim, the carrier stayed
at 2.58 GHz and the reach rows read under 1 MHz. rst_n was low from time
zero, so Icarus saw no falling edge, and every register with an asynchronous
reset stayed unknown. The bench now starts rst_n high and pulls it low at
0.3 ns. The logic testbenches do the same.

6.3 Model cost in the logic testbench
-------------------------------------

The model computed its frequency, with a square root, at every half period
of ckv, which was most of the logic testbench's 233 s a parameter file. It
now recomputes only after a code moves or after a testbench that overwrites
a parameter triggers retune, and the testbench costs 145 s.

6.4 Sparse solver
-----------------

With ngspice's default solver the start-up record cost 6.0 CPU minutes at
tt. KLU cut it to 3.8 minutes, and the channel bench from about 3.6 to 2.5
minutes, with the same figures to the last printed digit on the channel
bench. Every simulation of the oscillator configuration now uses KLU. None of
its benches runs a noise analysis, which KLU breaks.

6.5 Mapper cost in Icarus
-------------------------

The first logic testbench cost 35 s a simulated millisecond, about 40 times a
bare ckv source. The mapper assigned its 79 thermometer lines bit by bit and
its 16 subtractions element by element at every ckv edge, and each
assignment was a scheduled event. Each stage's logic now sits in one
always_comb and is registered whole, so Icarus evaluates it only when its
inputs move. The logic costs about 1.7 s a simulated millisecond.

6.6 Stale ckv activity after an abort
-------------------------------------

An en glitch inside a window aborted the calibration, but the restart found
its ckv activity count still full from before. It opened a window while the
oscillator was still restarting, and the stopped-ckv check refused the
result. The activity count now restarts whenever the sequence is idle.

6.7 Packed-array parameter
--------------------------

Icarus refuses a packed-array localparam, so the mapper's reset set of
thresholds is one flat vector read with part-selects.

6.8 Ripple adders at the slow corner
------------------------------------

yosys and abc mapped a 15-bit registered adder for sky130hd at ss_100C_1v60
to a ripple chain of about 10 ns, against the 2.94 ns ckv period. The
scale(ch) word is added in 10-bit parts on successive cycles, and the window
counter is split into 10 and 9 bits with a registered carry.

6.9 Carrier drift after enable
------------------------------

The first model bench missed by 198 kHz at tt, with one code 115 kHz off the
trend. With the codes held, the carrier fell by 470 kHz at 10 ns and 200 kHz
at 30 ns after enable, with a time constant near 20 ns. The CML buffer's
input bias node (0.2 pF and both 0.13 pF coupling MIMs through 44.5 kohm)
takes up the tank's common-mode step at enable, and each millivolt on it
moves the carrier by about 10 kHz. The model bench now starts the tank at
the predicted common mode with .ic, and its worst error fell to 76 kHz.

6.10 Textbook swing
-------------------

(4/pi) I_tail R_p gave 0.440 and 0.332 V a side at tt, against 0.557 and
0.451 V in whole-circuit runs, because the tail capacitance lets the core
draw current peaks well above its mean. A describing function on the core's
DC currents, with the tail and the common mode solved for, gives 0.558 and
0.461 V and runs no transient.

6.11 Fine unit against common mode
----------------------------------

At 0.39 V a side the fine unit measured 0.3261 fF at 0.585 V common mode and
0.2935 fF at 0.55 V, about 0.3% a millivolt. The describing function's common
mode sits 2.6 to 4 mV above the transistors' at channel 32, which accounts
for most of the model's 1.2% error in the coarse-to-fine ratio at tt. The
calibration measures the ratio, so it carries no such error.

6.12 One fine array a deck
--------------------------

Three copies of the extracted array in one deck took 26 s to expand,
against 3.4 s for one. The model's fine runs use one array a deck, about
5.5 s each.

6.13 Resolution of the quadratic term
-------------------------------------

The curvature coefficient of scale(ch) is multiplied by up to 1953 at
channel 63, so at 2^-20 its rounding alone reached about 8e-5 of the scale.
The engine's words are Q10.30, added in four 10-bit parts, which leaves
about 1e-6.

6.14 Logic timing at the slow library corner
--------------------------------------------

The routed logic missed by -11.2 ns at the slow corner (ss, -40 C, 1.60 V).
There a simple gate takes about 0.4 ns and a maj3 or an or3_1 about 1 ns,
and ckv leaves about 1.5 ns of logic between registers. Four parts missed:
the scale(ch) engine's 10-bit adder parts on ckv (note 6.8), the mapper's
13-bit subtractions (-8.3 ns), the window counter's 10-bit half, and the
enable of the mapper's 221 threshold registers (-2.2 ns). The fixes:

* The engine runs on the reference: two bits of ch a period in each
  product, four thresholds side by side, so the set is handed over 12
  reference periods after the engine starts, within the microsecond that
  the logic bench allows a channel change.
* The window counter counts in 4-bit digits that take their carries one
  period late, and it is never cleared; the reference takes the difference
  of its readings before and after a window.
* The mapper is pipelined over eight stages of about three gates. After
  mod's register, the first stage compares in parts of 3, 3 and 4 bits, the
  last from two 2-bit parts. The second joins the parts and sums the low six
  bits of offset minus mod in halves of three bits, the high half for
  either carry. The third forms the low half's carry, picks the high half
  by it and takes the fine count at the thermometer's edge within pairs of
  thresholds. The fourth decodes each pair, the fifth and sixth join the
  pairs in twos and then in fours, and the last drives the lines.
* The comparison takes ten bits, because the scales that the calibration
  accepts (12 to 40) and the quadratic between them (8.6 to 43.3) keep
  every offset within 360 of zero. The mapper's testbench puts offsets at
  511 and -512 and passes, and a copy of it with 512 and -513 counted 462
  mismatches.
* Four copies of mod's low bits, each taken from a different signal so that
  synthesis keeps them apart, share the 16 subtractors.
* The mapper reads the threshold set from the reference's registers, which
  change it whole on one edge (note 6.16), so no enable drives 221
  registers.
* Synthesis maps against the slow library rather than the typical one,
  maj3 cells are not used, and mod's registers and the first stage have no
  reset, which leaves them faster.
* Repair after the clock tree may change a gate's drive strength (the
  platform allows only cells of the same footprint) and aims 0.1 ns past
  zero.
* Placement runs at 0.65 density. At 0.55 the same logic missed by 0.29 ns,
  through wires of 30 to 40 fF between the mapper's stages; at 0.65 its
  worst slack was +0.025 ns (a flow run outside CI, at the fast corner's
  hold).

6.15 Mapper latency in the whole-circuit bench
----------------------------------------------

With eight stages the bank lines follow mod by eight ckv periods instead of
three, about 28 ns at channel 63 instead of 10 ns, and the pipeline fills by
the tenth ckv edge after reset, about 36 ns. The dco bench's phases and
measuring windows moved 18 ns later and its run grew from 136 to 154 ns.
Each modulation step stays where it was, 18 ns ahead of its phase, so the
lines change as the phase begins.

6.16 Threshold set on the move
------------------------------

Loading the set into the mapper's own registers needs an enable on all 221
of them, which missed by 0.5 ns at the slow corner even in two halves a
period apart, and halves loaded apart map one code from parts of two sets.
The reference now changes the whole set and the toggle on one edge, and the
mapper's first two stages read the set as it stands. Held to one ckv period,
those paths still missed by 0.12 ns after routing, since the set's registers
sit with the reference's logic. They are held to two periods instead, so the
first two ckv edges after a change can catch the set on the move, spoiling
the comparisons of two samples and the subtractions of the two before them,
three samples in all. The toggle's own path stays at one period, so it
crosses in one or two periods, and when it is seen the samples entering
stages 2 to 5 are marked, which takes in all three either way; stage 6 keeps
its last word in place of a marked sample, so the lines hold for up to four
periods. The mapper's testbench moves a third of a set before a ckv edge, a
third after it and the rest after the next, with the toggle caught at the
first edge or the next. As built it counts no mixed output; without the
hold it counts 393, with no mark at stage 2 83, and with none at stage 5
248.

6.17 Calibration override of whole banks
----------------------------------------

The calibration only ever empties or fills a bank, and a general unit count
under the override would need its own select path in the mapper's third
stage. The override now carries one bit a bank, and the mapper sets the
coarse lines and the fine range's end flags from them.

7. Review repairs and the drawn tank
====================================

7.1 Devices past their rating at turn-off
-----------------------------------------

When en falls, the tail stops and the tank's common mode drops by about
0.15 V in 1.5 ns. In the divide-by-2's reset NAND, en drove the upper device
of the series stack, whose channel charge pulled the inner node to -0.16 V
under the lower device's gate at vdd, 2.05 V across it at ff_hot. The MIMs of
an on channel unit pulled its plates below ground through the 150 kohm bias
alone, 1.97 V across the switch. en now drives the lower device of the stack
and ready the upper, and each channel unit has two 0.42 um plate pull-downs
gated by its bit, as the coarse unit has. The voltages testbench records the
fall of en at 16 ns: 2.049 V on the calibrated circuit at ff_hot, 1.938 V
after the fix (a run outside CI, schematic banks).

7.2 Calibration abort, handover, stalls and short requests
----------------------------------------------------------

An abort by en used to keep the request, so every later burst of en
restarted the calibration, forced channel 0 and emptied the banks. It now
ends the calibration with cal_done and cal_error high and the scales as they
were. cal_done used to rise, and the override to drop, as the scales were
stored, about half a microsecond before the engine had handed the new set to
the mapper. The sequence now waits in a state of its own until the engine
has formed the set from the new scales and the mapper has answered, and a
refusal waits in the same way for the default set. A stopped ckv cannot
answer, so that wait also ends when ckv is dead. A stall of ckv inside a
window went unseen for 8 reference periods. A 4-bit Gray count of ckv edges
is now read every reference period, and a period with fewer than 4 edges
refuses the result. The logic testbench with the new cases counted 28
failures at the tt parameters on the calibrated circuit's logic, and none
on the repaired logic at any corner's parameters.

7.3 One asynchronous load a register
------------------------------------

The register that catches a short cal_start was first written with an
asynchronous set from cal_start and an asynchronous reset. The flow's
SystemVerilog front end refused it (multiple asynchronous loads). Its reset
is now taken on the reference clock, which runs through the reset, so the
register is clear before the reset synchroniser lets go.

7.4 Anchors of the cal bench
----------------------------

The cal bench first fitted Leff and C0 to a transient that held the two
anchors alone. From every unit off to every unit on is a step of about
60 MHz, and the carrier then drifted by 60 kHz between the halves of the
measuring window, over the 50 kHz that a settled phase allows. The cal bench
now runs the model bench's own transient at channel 32, so both benches fit
the same two phases.

7.5 Settling of the coarse bank's record
----------------------------------------

With 1.5 periods of settling a code, the coarse bank's steps alternated by
about 1% with the code, in the same pattern on the schematic as on the
layout, and the first drawn bank read 1.62 to 2.03% under mismatch. A unit's
bias inverter kicks the shared off level, which settles through 5 kohm and
0.5 pF in about 2.5 ns. At 9.5 periods a code the same layout read 0.75%
without mismatch, most of it at the units next to the dummy ring.

7.6 Plate wiring of the drawn banks
-----------------------------------

Extraction put about 6.9 fF of wiring on each plate of the coarse bank, which
lowered the unit's large-signal step from 6.46 to 5.59 fF, and the span at
ff_hot fell to 37.3 MHz. The coarse unit's MIMs grew from 2.80 to 2.96 um,
the plates now enter their resistors at the segment nearest the unit, and
grounded shields run between the columns. The step is 6.50 fF and the
largest departure of a unit from the mean 0.97% under mismatch. The channel
bank's plates carried about 13.6 fF each, the bank read 381 fF with every
unit off against 192 fF on the schematic, and the unit step fell from 10.8
to 9.6 fF. Each bias resistor now starts beside its unit, so the plate's
route is a few um of metal3, and the plates of other bits no longer run
side by side. The plate wiring fell to 7.0 fF, the bank with every unit off
to 351 fF, and the unit step with 3.70 um MIMs rose to 11.0 fF at tt. The
MIMs were then grown to 3.75 um for the band (note 7.8).

7.7 Channel steps measured code by code
---------------------------------------

The first channel bank record turned the bits on one after another and
added each bit's step, which assumes that the units do not interact. On the
drawn bank a unit's plates couple to its neighbours' plates, so a bit's
step depends on which other bits are on. Added that way, the step from code
31 to 32 read 17.5 MHz at ss_cold. Each code now gets a transient of its own
from its own operating point, and the same step reads 8.6 MHz. The model
takes the channel bank from the same record.

7.8 Band on the extracted tank
------------------------------

Drawn and extracted, the core, the channel bank and the coarse bank added
about 300 fF to the tank, and channel 0 fell to 2.36 GHz at ff_hot_rchigh.
The pad alone could then not hold 1% beyond both band edges: with the
3.70 um channel MIMs, channel 0 at ff_hot_rchigh over channel 63 at
ss_cold_rclow was 1.1065 against 1.1089 needed, partly because the pad's own
capacitance moves with the corner. The channel MIMs grew to 3.75 um, and the
pad's width was set from 20 to 14.56 um, inside a window of about 0.3 um.

7.9 Mapper carry in stage 2
---------------------------

The calibration's pace count and start flag moved the placement, and the
mapper's third stage then missed by 0.057 ns at the slow corner, through the
low half's carry, a buffer and three selects. Repair margins of 0.2 and
0.3 ns in place of 0.1 ns, and a placement density of 0.70 in place of
0.65, gave -0.018, -0.079 and -0.167 ns. The carry is now formed in stage 2
from the half's generate and propagate bits and registered, so stage 3
starts its selects from a register. With the flow's settings as before, the
routed logic then met with 0.009 ns at the slow corner's setup (flow runs
outside CI), and 0.008 ns with a 0.2 ns repair margin.

7.10 Other channels in the model bench
--------------------------------------

Channels 63 and 0 first went on from the end of the stepped transient at
channel 32. After a move the carrier still drifted by 120 to 180 kHz 25 and
50 ns later, because the buffer's input bias follows the new swing through
its coupling capacitors with a time constant near 20 ns, and at channels 63
and 0 the dividers' pull made the two halves of an eight-period window, each
half a ckv period, differ by up to 180 kHz. Each of those channels then had
a stepped transient of its own, started at the common mode that the block
runs predict, with 16-period windows, so that each half is one whole ckv
period. A step of eight coarse units still drifted by 120 kHz a ckv period
10 ns later at ss_cold, so each now holds the middle code alone. A first
version of the schedule started each code one phase late, which a test of
the schedule now covers.

At tt the model, fitted at channel 32, was 1.16 MHz off at channel 63 and
3.91 MHz at channel 0 (three codes a channel, a CI run stopped before its
end), against 55 kHz at channel 32. The fit takes up C0 at channel 32's
swing, while the core's, the pad's and the off units' large-signal
capacitance follows the swing, which grows with the carrier. The other
channels are printed under a stretch row until C0 follows the swing.
