modulation span, all units off to all on, at every channel code
* ============================================================================
* span.sp : modulation span at the 64 channel codes, transistors
* ============================================================================
* Gear, 4 ps ceiling. Three oscillator transients: channel 63 with both
* modulation banks off and on, and channel 0 with them off. The transients
* hold the fine array's large-signal capacitance at the tank's own swing. The
* bench runs benches/channel_cap.sp beside this deck for the lone channel
* bank's capacitance at each code. With 1/f^2 linear in C, the channel-63 and
* channel-0 runs fix the line, the on run gives the banks' capacitance, and
* the span of every channel code follows.

.include $ROOT/circuits/dco.spice
.include $ROOT/benches/code_lines.spice
.option method=gear reltol=1e-4

.param chcode=63 ctcode=0 ftcode=0

* Supply, bias and enable
vdd   vdd 0 {vdd}
ibias ibias 0 100u
ven   en_drive 0 dc {vdd} pwl(0 0 0.2n 0 0.25n {vdd})
ren   en_drive en 1k
ikick tankp tankn pulse(0 5m 1n 10p 10p 12p 1)

xdut vdd 0 ibias en bufp bufn ckv tankp tankn dco_coded
+ chcode={chcode} ctcode={ctcode} ftcode={ftcode} level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn)

alterparam chcode = 63
reset
tran 4p 25n 0 4p
let vd = v(tankp) - v(tankn)
wrdata span_off.dat vd

alterparam ctcode = 15
alterparam ftcode = 64
reset
tran 4p 25n 0 4p
let vd = v(tankp) - v(tankn)
wrdata span_on.dat vd

alterparam chcode = 0
alterparam ctcode = 0
alterparam ftcode = 0
reset
tran 4p 25n 0 4p
let vd = v(tankp) - v(tankn)
wrdata span_top.dat vd
.endc
.end
