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
* the switch would take about 10 ns to reach its full conductance.

.subckt coarse_unit tankp tankn ct level vss
xmimp     tankp platep         sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.80                              $ 6.4 fF step with the switch off
xmimn     tankn platen         sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.80                              $ matches xmimp
xswitch   platep ct platen vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58  $ unit Q 50 at tt, 41 at ss_cold
xbiasp    platep bias vss      sky130_fd_pr__res_high_po w=0.35 l=150                                $ 150 kohm, off-state loss 2 uS
xbiasn    platen bias vss      sky130_fd_pr__res_high_po w=0.35 l=150                                $ matches xbiasp
xdownp    platep ct vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the plate down in 0.1 ns
xdownn    platen ct vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xdownp
xpullup   bias ct level level  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the bias resistors only
xpulldown bias ct vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the bias resistors only

* estimated wire load
cwirep platep vss 0.4f
cwiren platen vss 0.4f
cwireb bias   vss 1f
.ends coarse_unit

* ----------------------------------------------------------------------------
* Bank
* ----------------------------------------------------------------------------
* The off level is 0.55 of vdd, as in the channel bank. A unit that turns off
* draws about 40 fC from it to charge its plates, which the MIM supplies.

.subckt coarse_bank tankp tankn ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14
+ vdd vss

* off level
xlevel_top level vdd vss   sky130_fd_pr__res_high_po w=0.35 l=9     $ 9.4 kohm, with xlevel_bot 0.55 of vdd and 5 kohm
xlevel_bot level vss vss   sky130_fd_pr__res_high_po w=0.35 l=11    $ 11.5 kohm, about 85 uA at tt
xlevel_cap level vss       sky130_fd_pr__cap_mim_m3_1 w=16 l=16      $ 0.5 pF, a 1-unit step moves the level by under 0.1 V
cwirel     level vss 3f $ estimated wire load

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
