dco whole oscillator with the modulation mapper acting on ckv
* ============================================================================
* dco.sp : carrier, reach, supply current and division ratio, transistors
* ============================================================================
* Gear, 4 ps ceiling. Each phase is measured after the mapper's pipeline and
* the swing have settled.
*   0-53 ns     channel 32, modulation 0       carrier and supply current
*   53-76 ns    channel 63, modulation 0       centre at the lowest channel
*   76-96 ns    channel 63, modulation 511     top of the modulation range
*   96-126 ns   channel 63, modulation -512    lowest frequency of the part
*   126-154 ns  channel 0, modulation 511      highest frequency of the part
* The mapper's bank lines follow mod by eight ckv periods, about 28 ns here,
* so each modulation step is applied 18 ns before its phase begins; the lines
* change as the phase begins, and the phase before keeps its own. The first
* phase holds the reset synchroniser and the whole pipeline: the lines are
* set by the tenth ckv edge, about 36 ns.
* The channel bank's plates settle through their bias resistors, so a channel
* change is given 15 ns before its phase is measured.
* The whole logic runs in d_cosim on ckv and ref. cal_start stays low, so no
* calibration is requested: cal_fsm passes ch straight to the channel bank and
* the mapper works from the default scale. A calibration takes about 15 ms and
* is run on the model by the cal bench.

.include $ROOT/circuits/dco.spice
.include $ROOT/benches/code_lines.spice
.model dco_logic_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dco_logic.vvp"]
.option method=gear reltol=1e-4

* Supply, bias and controls
vdd   vdd 0 {vdd}
ibias ibias 0 100u
ven   en_drive 0 pwl(0 0 0.2n 0 0.25n {vdd})
ren   en_drive en 1k
* The reset must fall after time zero. Icarus sees no edge in a level that
* starts low, and the logic's registers would stay unknown.
vrst  rst_drive 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 1n 0 1.05n {vdd})
rrst  rst_drive rst_n 1k
vref  ref_drive 0 pulse(0 {vdd} 5n 50p 50p 19.18n 38.46n)
rref  ref_drive ref 1k
vcal  cal_drive 0 0
rcal  cal_drive cal_start 1k

* Channel 32, 63, 0
vch5  ch5_drive 0 pwl(0 {vdd} 126n {vdd} 126.05n 0)
rch5  ch5_drive ch_user5 1k
vch0  ch0_drive 0 pwl(0 0 53n 0 53.05n {vdd} 126n {vdd} 126.05n 0)
rch0  ch0_drive ch_user0 1k
rch1  ch0_drive ch_user1 1k
rch2  ch0_drive ch_user2 1k
rch3  ch0_drive ch_user3 1k
rch4  ch0_drive ch_user4 1k

* Modulation 0, 511, -512, 511, each 18 ns ahead of its phase
vmod9 mod9_drive 0 pwl(0 0 78n 0 78.05n {vdd} 108n {vdd} 108.05n 0)
rmod9 mod9_drive mod9 1k
vmod0 mod0_drive 0 pwl(0 0 58n 0 58.05n {vdd} 78n {vdd} 78.05n 0 108n 0 108.05n {vdd})
rmod0 mod0_drive mod0 1k
rmod1 mod0_drive mod1 1k
rmod2 mod0_drive mod2 1k
rmod3 mod0_drive mod3 1k
rmod4 mod0_drive mod4 1k
rmod5 mod0_drive mod5 1k
rmod6 mod0_drive mod6 1k
rmod7 mod0_drive mod7 1k
rmod8 mod0_drive mod8 1k

* Start: a 110 fC differential kick, about 50 mV on the tank, once the tail
* has settled
ikick tankp tankn pulse(0 5m 8n 10p 10p 12p 1)

xdut vdd 0 ibias en rst_n ref cal_start ch_user0 ch_user1 ch_user2 ch_user3 ch_user4
+ ch_user5 mod0 mod1 mod2 mod3 mod4 mod5 mod6 mod7 mod8 mod9
+ bufp bufn ckv tankp tankn cal_done cal_error dco_calibrated level={vdd}
cckv ckv 0 20f

.tran 4p 154n 0 4p

.control
set num_threads=1
save v(tankp) v(tankn) v(ckv) i(vdd)
run
set wr_singlescale
set wr_vecnames
let vd = v(tankp) - v(tankn)
let idd = -i(vdd)
let vckv = v(ckv)
wrdata dco.dat vd vckv idd
.endc
.end
