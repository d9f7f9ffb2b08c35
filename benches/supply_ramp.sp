supply ramp with en high, largest terminal voltage of the 1.8 V devices
* ============================================================================
* supply_ramp.sp : device voltages while the supply ramps up
* ============================================================================
* Gear, 4 ps ceiling. en and the code lines follow the supply through
* 1 kohm, as logic on the same supply would drive them. The supply rises in
* tramp, and the record runs on until the swing has settled.

.include $ROOT/circuits/dco.spice
.option method=gear reltol=1e-4

.param tramp=20n tstop=40n
.csparam tstop={tstop}
.csparam tend={tstop}

* ----------------------------------------------------------------------------
* Supply, bias and enable
* ----------------------------------------------------------------------------
vdd   vdd 0 pwl(0 0 {tramp} {vdd})
ibias ibias 0 pwl(0 0 {tramp} 100u)
ren   vdd en 1k
ikick tankp tankn pulse(0 5m {tramp} 10p 10p 12p 1)    $ 110 fC differential kick

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
* Channel 1, coarse 1 and fine 1, as in the enable record, with the code
* lines on the ramping supply.
.subckt dco_ramped vdd vss ibias en bufp bufn ckv tankp tankn
xdco vdd vss ibias en ch0 ch1 ch2 ch3 ch4 ch5 ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9
+ ct10 ct11 ct12 ct13 ct14 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13
+ ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30
+ ft31 ft32 ft33 ft34 ft35 ft36 ft37 ft38 ft39 ft40 ft41 ft42 ft43 ft44 ft45 ft46 ft47
+ ft48 ft49 ft50 ft51 ft52 ft53 ft54 ft55 ft56 ft57 ft58 ft59 ft60 ft61 ft62 ft63 bufp
+ bufn ckv tankp tankn dco
rch0   ch0   vdd 1k
rch1   ch1   vss 1k
rch2   ch2   vss 1k
rch3   ch3   vss 1k
rch4   ch4   vss 1k
rch5   ch5   vss 1k
rct0   ct0   vdd 1k
rct1   ct1   vss 1k
rct2   ct2   vss 1k
rct3   ct3   vss 1k
rct4   ct4   vss 1k
rct5   ct5   vss 1k
rct6   ct6   vss 1k
rct7   ct7   vss 1k
rct8   ct8   vss 1k
rct9   ct9   vss 1k
rct10  ct10  vss 1k
rct11  ct11  vss 1k
rct12  ct12  vss 1k
rct13  ct13  vss 1k
rct14  ct14  vss 1k
rft0   ft0   vdd 1k
rft1   ft1   vss 1k
rft2   ft2   vss 1k
rft3   ft3   vss 1k
rft4   ft4   vss 1k
rft5   ft5   vss 1k
rft6   ft6   vss 1k
rft7   ft7   vss 1k
rft8   ft8   vss 1k
rft9   ft9   vss 1k
rft10  ft10  vss 1k
rft11  ft11  vss 1k
rft12  ft12  vss 1k
rft13  ft13  vss 1k
rft14  ft14  vss 1k
rft15  ft15  vss 1k
rft16  ft16  vss 1k
rft17  ft17  vss 1k
rft18  ft18  vss 1k
rft19  ft19  vss 1k
rft20  ft20  vss 1k
rft21  ft21  vss 1k
rft22  ft22  vss 1k
rft23  ft23  vss 1k
rft24  ft24  vss 1k
rft25  ft25  vss 1k
rft26  ft26  vss 1k
rft27  ft27  vss 1k
rft28  ft28  vss 1k
rft29  ft29  vss 1k
rft30  ft30  vss 1k
rft31  ft31  vss 1k
rft32  ft32  vss 1k
rft33  ft33  vss 1k
rft34  ft34  vss 1k
rft35  ft35  vss 1k
rft36  ft36  vss 1k
rft37  ft37  vss 1k
rft38  ft38  vss 1k
rft39  ft39  vss 1k
rft40  ft40  vss 1k
rft41  ft41  vss 1k
rft42  ft42  vss 1k
rft43  ft43  vss 1k
rft44  ft44  vss 1k
rft45  ft45  vss 1k
rft46  ft46  vss 1k
rft47  ft47  vss 1k
rft48  ft48  vss 1k
rft49  ft49  vss 1k
rft50  ft50  vss 1k
rft51  ft51  vss 1k
rft52  ft52  vss 1k
rft53  ft53  vss 1k
rft54  ft54  vss 1k
rft55  ft55  vss 1k
rft56  ft56  vss 1k
rft57  ft57  vss 1k
rft58  ft58  vss 1k
rft59  ft59  vss 1k
rft60  ft60  vss 1k
rft61  ft61  vss 1k
rft62  ft62  vss 1k
rft63  ft63  vss 1k
.ends dco_ramped

xdut vdd 0 ibias en bufp bufn ckv tankp tankn dco_ramped
cckv ckv 0 20f

.include $ROOT/benches/voltage_record.spice
.end
