* ============================================================================
* channel_bank.spice : six-bit binary MIM channel bank
* ============================================================================

* ----------------------------------------------------------------------------
* Unit
* ----------------------------------------------------------------------------
* The MIMs are 3.75 um square (31 fF) rather than 22 fF, because the switch's
* off capacitance and the plate wiring of the drawn bank take a share of the
* pair, and the unit must still step about 11 fF. The bias resistors are
* 150 kohm to keep an off unit's Q near 20, so they cannot be shortened
* without loading the tank. Reasons sit on their own lines, because netgen
* reads a trailing comment as parameters. The bank carries no wire load,
* since it is simulated from its extracted layout.

.subckt channel_unit tankp tankn gate bias vss

* MIM pair, about 11 fF step with the switch off
xmimp   tankp platep           sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75
xmimn   tankn platen           sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75

* switch, unit Q 48 at tt and 41 at ss_cold
xswitch platep gate platen vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* plate pull-downs
* They hold an on unit's plates at vss while the tank's common mode falls at
* turn-off. Through the bias resistors alone the MIMs pull the plates below
* ground and put 1.97 V across the switch at ff_hot.
xdownp  platep gate vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdownn  platen gate vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias resistors, 150 kohm each, off-state loss 2 uS
xbiasp  platep bias vss        sky130_fd_pr__res_high_po w=0.35 l=150
xbiasn  platen bias vss        sky130_fd_pr__res_high_po w=0.35 l=150
.ends channel_unit

* ----------------------------------------------------------------------------
* Bank
* ----------------------------------------------------------------------------
* Each bit drives its own bias line through an inverter, whose PMOS has its
* source and well on the level and gives 0.9 V of drive at ss_cold, and whose
* NMOS is minimum, since it drives resistors only. The line holds the
* bottom plates at the off level when the bit is off, and at vss when it is on.
* The off level is 0.55 of vdd rather than vdd, because the MIM couples the
* tank swing and the enable step onto the plates. An off plate then stays
* between about 0.6 and 1.75 V at every corner, so the switch never sees more
* than 1.95 V and its junctions stay reverse-biased at the trough.

.subckt channel_bank tankp tankn ch0 ch1 ch2 ch3 ch4 ch5 vdd vss

* off level
* 9.4 and 11.5 kohm, 0.55 of vdd from 5 kohm, about 85 uA at tt
xlevel_top level vdd vss   sky130_fd_pr__res_high_po w=0.35 l=9
xlevel_bot level vss vss   sky130_fd_pr__res_high_po w=0.35 l=11

* 0.5 pF, holds the level while a bit charges its plates
xlevel_cap level vss       sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* bit 0, 1 unit
xpullup0   bias0 ch0 level level sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulldown0 bias0 ch0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbit0_0  tankp tankn ch0 bias0 vss channel_unit

* bit 1, 2 units
xpullup1   bias1 ch1 level level sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulldown1 bias1 ch1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbit1_0  tankp tankn ch1 bias1 vss channel_unit
xbit1_1  tankp tankn ch1 bias1 vss channel_unit

* bit 2, 4 units
xpullup2   bias2 ch2 level level sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulldown2 bias2 ch2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbit2_0  tankp tankn ch2 bias2 vss channel_unit
xbit2_1  tankp tankn ch2 bias2 vss channel_unit
xbit2_2  tankp tankn ch2 bias2 vss channel_unit
xbit2_3  tankp tankn ch2 bias2 vss channel_unit

* bit 3, 8 units
xpullup3   bias3 ch3 level level sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulldown3 bias3 ch3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbit3_0  tankp tankn ch3 bias3 vss channel_unit
xbit3_1  tankp tankn ch3 bias3 vss channel_unit
xbit3_2  tankp tankn ch3 bias3 vss channel_unit
xbit3_3  tankp tankn ch3 bias3 vss channel_unit
xbit3_4  tankp tankn ch3 bias3 vss channel_unit
xbit3_5  tankp tankn ch3 bias3 vss channel_unit
xbit3_6  tankp tankn ch3 bias3 vss channel_unit
xbit3_7  tankp tankn ch3 bias3 vss channel_unit

* bit 4, 16 units
xpullup4   bias4 ch4 level level sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulldown4 bias4 ch4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbit4_0  tankp tankn ch4 bias4 vss channel_unit
xbit4_1  tankp tankn ch4 bias4 vss channel_unit
xbit4_2  tankp tankn ch4 bias4 vss channel_unit
xbit4_3  tankp tankn ch4 bias4 vss channel_unit
xbit4_4  tankp tankn ch4 bias4 vss channel_unit
xbit4_5  tankp tankn ch4 bias4 vss channel_unit
xbit4_6  tankp tankn ch4 bias4 vss channel_unit
xbit4_7  tankp tankn ch4 bias4 vss channel_unit
xbit4_8  tankp tankn ch4 bias4 vss channel_unit
xbit4_9  tankp tankn ch4 bias4 vss channel_unit
xbit4_10 tankp tankn ch4 bias4 vss channel_unit
xbit4_11 tankp tankn ch4 bias4 vss channel_unit
xbit4_12 tankp tankn ch4 bias4 vss channel_unit
xbit4_13 tankp tankn ch4 bias4 vss channel_unit
xbit4_14 tankp tankn ch4 bias4 vss channel_unit
xbit4_15 tankp tankn ch4 bias4 vss channel_unit

* bit 5, 32 units
xpullup5   bias5 ch5 level level sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulldown5 bias5 ch5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbit5_0  tankp tankn ch5 bias5 vss channel_unit
xbit5_1  tankp tankn ch5 bias5 vss channel_unit
xbit5_2  tankp tankn ch5 bias5 vss channel_unit
xbit5_3  tankp tankn ch5 bias5 vss channel_unit
xbit5_4  tankp tankn ch5 bias5 vss channel_unit
xbit5_5  tankp tankn ch5 bias5 vss channel_unit
xbit5_6  tankp tankn ch5 bias5 vss channel_unit
xbit5_7  tankp tankn ch5 bias5 vss channel_unit
xbit5_8  tankp tankn ch5 bias5 vss channel_unit
xbit5_9  tankp tankn ch5 bias5 vss channel_unit
xbit5_10 tankp tankn ch5 bias5 vss channel_unit
xbit5_11 tankp tankn ch5 bias5 vss channel_unit
xbit5_12 tankp tankn ch5 bias5 vss channel_unit
xbit5_13 tankp tankn ch5 bias5 vss channel_unit
xbit5_14 tankp tankn ch5 bias5 vss channel_unit
xbit5_15 tankp tankn ch5 bias5 vss channel_unit
xbit5_16 tankp tankn ch5 bias5 vss channel_unit
xbit5_17 tankp tankn ch5 bias5 vss channel_unit
xbit5_18 tankp tankn ch5 bias5 vss channel_unit
xbit5_19 tankp tankn ch5 bias5 vss channel_unit
xbit5_20 tankp tankn ch5 bias5 vss channel_unit
xbit5_21 tankp tankn ch5 bias5 vss channel_unit
xbit5_22 tankp tankn ch5 bias5 vss channel_unit
xbit5_23 tankp tankn ch5 bias5 vss channel_unit
xbit5_24 tankp tankn ch5 bias5 vss channel_unit
xbit5_25 tankp tankn ch5 bias5 vss channel_unit
xbit5_26 tankp tankn ch5 bias5 vss channel_unit
xbit5_27 tankp tankn ch5 bias5 vss channel_unit
xbit5_28 tankp tankn ch5 bias5 vss channel_unit
xbit5_29 tankp tankn ch5 bias5 vss channel_unit
xbit5_30 tankp tankn ch5 bias5 vss channel_unit
xbit5_31 tankp tankn ch5 bias5 vss channel_unit

.ends channel_bank
