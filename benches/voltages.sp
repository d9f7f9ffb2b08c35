largest terminal voltage of the 1.8 V devices in the whole oscillator
* ============================================================================
* voltages.sp : largest terminal voltage of every 1.8 V device class
* ============================================================================

* Gear, 4 ps ceiling. The record holds the enable step, which lifts the off
* plates furthest, the settled swing, and the fall of en, after which the
* tank's common mode drops by about 0.15 V in 1.5 ns and the MIMs drag the
* plates and the divider's nodes with it. At ss_cold, the slowest corner, a
* 40 ns record with en high gave the same largest voltage up to the fall.

.include $ROOT/circuits/dco.spice
.include $ROOT/benches/code_lines.spice
.option method=gear reltol=1e-4

.param chcode=1 ctcode=1 ftcode=1
.param tfall=16n tstop=22n
.csparam tstop={tstop}
.csparam tend={tfall}

* ----------------------------------------------------------------------------
* Supply, bias and enable
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
ibias ibias 0 100u
ven   en_drive 0 dc {vdd} pwl(0 0 0.2n 0 0.25n {vdd} {tfall} {vdd} {tfall+50p} 0)
ren   en_drive en 1k
ikick tankp tankn pulse(0 5m 1n 10p 10p 12p 1)      $ 110 fC differential kick

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
* Channel 1, coarse 1 and fine 1 give the largest swing that still has one
* unit of each bank on, so every unit class is seen in both states. Channel 0
* with every unit off swings 2 mV more and gave the same largest voltage at
* ff_hot. The row runs channel 62 too, where bit 0's unit, the channel unit
* that the record can name, is off.
xdut vdd 0 ibias en bufp bufn ckv tankp tankn dco_coded
+ chcode={chcode} ctcode={ctcode} ftcode={ftcode} level={vdd}
cckv ckv 0 20f

.include $ROOT/benches/voltage_record.spice
.end
