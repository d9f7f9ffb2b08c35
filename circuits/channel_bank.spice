* ============================================================================
* channel_bank.spice : six-bit binary MIM channel bank
* ============================================================================

* ----------------------------------------------------------------------------
* Unit
* ----------------------------------------------------------------------------
* The MIMs are 3.52 um square (27 fF) rather than 21 fF, because the switch's
* off capacitance takes 2.9 fF of the pair and the unit must still step 10.5 fF.
* The bias resistors are 150 kohm to keep an off unit's Q near 20, so they
* cannot be shortened without loading the tank.

.subckt channel_unit tankp tankn gate bias vss
xmimp   tankp platep           sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52                             $ 10.5 fF step with the switch off
xmimn   tankn platen           sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52                             $ matches xmimp
xswitch platep gate platen vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ unit Q 48 at tt, 41 at ss_cold
xbiasp  platep bias vss        sky130_fd_pr__res_high_po w=0.35 l=150                               $ 150 kohm, off-state loss 2 uS
xbiasn  platen bias vss        sky130_fd_pr__res_high_po w=0.35 l=150                               $ matches xbiasp

* estimated wire load
cwirep platep vss 0.4f
cwiren platen vss 0.4f
.ends channel_unit

* ----------------------------------------------------------------------------
* Bank
* ----------------------------------------------------------------------------
* Each bit drives its own bias line through an inverter. The line holds the
* bottom plates at the off level when the bit is off, and at vss when it is on.
* The off level is 0.55 of vdd rather than vdd, because the MIM couples the
* tank swing and the enable step onto the plates. An off plate then stays
* between about 0.6 and 1.75 V at every corner, so the switch never sees more
* than 1.95 V and its junctions stay reverse-biased at the trough.

.subckt channel_bank tankp tankn ch0 ch1 ch2 ch3 ch4 ch5 vdd vss

* off level
xlevel_top level vdd vss   sky130_fd_pr__res_high_po w=0.35 l=9                                   $ 9.4 kohm, with xlevel_bot 0.55 of vdd and 5 kohm
xlevel_bot level vss vss   sky130_fd_pr__res_high_po w=0.35 l=11                                  $ 11.5 kohm, about 85 uA at tt
xlevel_cap level vss       sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                    $ 0.5 pF, holds the level while a bit charges its plates
cwirel     level vss 5f $ estimated wire load

* bit 0, 1 unit
xpullup0   bias0 ch0 level level sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.9 V drive at ss_cold, source and well on the level
xpulldown0 bias0 ch0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, drives resistors only
cwire0     bias0 vss 1.5f $ estimated wire load
xbit0_0  tankp tankn ch0 bias0 vss channel_unit

* bit 1, 2 units
xpullup1   bias1 ch1 level level sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.9 V drive at ss_cold, source and well on the level
xpulldown1 bias1 ch1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, drives resistors only
cwire1     bias1 vss 2f $ estimated wire load
xbit1_0  tankp tankn ch1 bias1 vss channel_unit
xbit1_1  tankp tankn ch1 bias1 vss channel_unit

* bit 2, 4 units
xpullup2   bias2 ch2 level level sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.9 V drive at ss_cold, source and well on the level
xpulldown2 bias2 ch2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, drives resistors only
cwire2     bias2 vss 3f $ estimated wire load
xbit2_0  tankp tankn ch2 bias2 vss channel_unit
xbit2_1  tankp tankn ch2 bias2 vss channel_unit
xbit2_2  tankp tankn ch2 bias2 vss channel_unit
xbit2_3  tankp tankn ch2 bias2 vss channel_unit

* bit 3, 8 units
xpullup3   bias3 ch3 level level sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.9 V drive at ss_cold, source and well on the level
xpulldown3 bias3 ch3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, drives resistors only
cwire3     bias3 vss 5f $ estimated wire load
xbit3_0  tankp tankn ch3 bias3 vss channel_unit
xbit3_1  tankp tankn ch3 bias3 vss channel_unit
xbit3_2  tankp tankn ch3 bias3 vss channel_unit
xbit3_3  tankp tankn ch3 bias3 vss channel_unit
xbit3_4  tankp tankn ch3 bias3 vss channel_unit
xbit3_5  tankp tankn ch3 bias3 vss channel_unit
xbit3_6  tankp tankn ch3 bias3 vss channel_unit
xbit3_7  tankp tankn ch3 bias3 vss channel_unit

* bit 4, 16 units
xpullup4   bias4 ch4 level level sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.9 V drive at ss_cold, source and well on the level
xpulldown4 bias4 ch4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, drives resistors only
cwire4     bias4 vss 9f $ estimated wire load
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
xpullup5   bias5 ch5 level level sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.9 V drive at ss_cold, source and well on the level
xpulldown5 bias5 ch5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, drives resistors only
cwire5     bias5 vss 17f $ estimated wire load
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
