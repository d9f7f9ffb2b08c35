* ============================================================================
* startup_run.spice : enable step and record of the start-up benches
* ============================================================================
* Gear, 10 ps ceiling, 150 ns. en rises at 10 ns through 1 kohm with a 50 ps
* edge. The final swing is the mean of the last 50 ns and must lie within 1%
* of the 50 ns before it, so a start that has not settled by 50 ns gives no
* figure.
*
* A symmetric circuit with silent devices never starts, so a seeded Gaussian
* current at the tank's thermal-noise level stands in for its noise over the
* first 40 ns (built by tools/gen_noise.py, 1.15 uA rms every 20 ps).

.include $ROOT/benches/code_lines.spice
.option method=gear reltol=1e-4

vdd    vdd 0 {vdd}
ibias  ibias 0 100u
ven    en_drive 0 pwl(0 0 10n 0 10.05n {vdd})
ren    en_drive en 1k
.include $ROOT/build/bench/startup_noise.spice

xdut vdd 0 ibias en bufp bufn ckv tankp tankn dco_coded
+ chcode={chcode} ctcode={ctcode} ftcode={ftcode} level={vdd}

.tran 10p 150n 0 10p

.control
set num_threads=1
save v(tankp) v(tankn)
run
set wr_singlescale
set wr_vecnames
let vd = v(tankp) - v(tankn)
wrdata startup.dat vd
.endc
