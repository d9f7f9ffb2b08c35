* ============================================================================
* coarse_bank.spice : fifteen thermometer MIM units, coarse modulation
* ============================================================================

* ----------------------------------------------------------------------------
* Unit
* ----------------------------------------------------------------------------
* Same structure as the channel unit, scaled to a 6.4 fF step. Every unit has
* its own line, so it carries its own bias inverter, fed from the bank's off
* level. The coarse lines move during modulation, so two small NMOS pull the
* plates down directly when the unit turns on. Through the 150 kohm bias alone
* the switch would take about 10 ns to reach its full conductance. Reasons sit
* on their own lines, because netgen reads a trailing comment as parameters.
* The bank carries no wire load, since it is simulated from its extracted
* layout.

.subckt coarse_unit tankp tankn ct level vss

* MIM pair, 6.4 fF step with the switch off and 7 fF of plate wiring
xmimp     tankp platep         sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96
xmimn     tankn platen         sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96

* switch, unit Q 50 at tt and 41 at ss_cold
xswitch   platep ct platen vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58

* bias resistors, 150 kohm each, off-state loss 2 uS
xbiasp    platep bias vss      sky130_fd_pr__res_high_po w=0.35 l=150
xbiasn    platen bias vss      sky130_fd_pr__res_high_po w=0.35 l=150

* plate pull-downs, 0.1 ns
xdownp    platep ct vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdownn    platen ct vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias inverter, drives the resistors only
xpullup   bias ct level level  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown bias ct vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends coarse_unit

* ----------------------------------------------------------------------------
* Bank
* ----------------------------------------------------------------------------
* The off level is 0.55 of vdd, as in the channel bank. A unit that turns off
* draws about 40 fC from it to charge its plates, which the MIM supplies.

.subckt coarse_bank tankp tankn ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14
+ vdd vss

* off level
* 9.4 and 11.5 kohm, 0.55 of vdd from 5 kohm, about 85 uA at tt
xlevel_top level vdd vss   sky130_fd_pr__res_high_po w=0.35 l=9
xlevel_bot level vss vss   sky130_fd_pr__res_high_po w=0.35 l=11

* 0.5 pF, a 1-unit step moves the level by under 0.1 V
xlevel_cap level vss       sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* units
xunit0  tankp tankn ct0  level vss coarse_unit
xunit1  tankp tankn ct1  level vss coarse_unit
xunit2  tankp tankn ct2  level vss coarse_unit
xunit3  tankp tankn ct3  level vss coarse_unit
xunit4  tankp tankn ct4  level vss coarse_unit
xunit5  tankp tankn ct5  level vss coarse_unit
xunit6  tankp tankn ct6  level vss coarse_unit
xunit7  tankp tankn ct7  level vss coarse_unit
xunit8  tankp tankn ct8  level vss coarse_unit
xunit9  tankp tankn ct9  level vss coarse_unit
xunit10 tankp tankn ct10 level vss coarse_unit
xunit11 tankp tankn ct11 level vss coarse_unit
xunit12 tankp tankn ct12 level vss coarse_unit
xunit13 tankp tankn ct13 level vss coarse_unit
xunit14 tankp tankn ct14 level vss coarse_unit
.ends coarse_bank
