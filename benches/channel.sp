channel tuning range and largest channel step
* ============================================================================
* channel.sp : band edges by transient, channel steps from bank capacitance
* ============================================================================
* Gear, 2 ps ceiling for the transients at codes 63 and 0, with the
* modulation banks at mid-scale (coarse 8 of 15, fine 32 of 64). The bench
* runs benches/channel_cap.sp beside this deck for the lone bank's
* capacitance at every code. The tank's 1/f^2 is linear in that capacitance,
* so the two transients fix the line and every code's carrier follows.

.include $ROOT/circuits/dco.spice
.include $ROOT/benches/code_lines.spice
.option method=gear reltol=1e-4

.param chcode=63

* Supply, bias and enable
vdd   vdd 0 {vdd}
ibias ibias 0 100u
ven   en_drive 0 dc {vdd} pwl(0 0 0.2n 0 0.25n {vdd})
ren   en_drive en 1k
ikick tankp tankn pulse(0 5m 1n 10p 10p 12p 1)

xdut vdd 0 ibias en bufp bufn ckv tankp tankn dco_coded
+ chcode={chcode} ctcode=8 ftcode=32 level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn)

alterparam chcode = 63
reset
tran 2p 25n 0 2p
let vd = v(tankp) - v(tankn)
wrdata channel_63.dat vd

alterparam chcode = 0
reset
tran 2p 25n 0 2p
let vd = v(tankp) - v(tankn)
wrdata channel_0.dat vd
.endc
.end
