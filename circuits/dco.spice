* ============================================================================
* dco.spice : whole oscillator, core, banks and dividers
* ============================================================================

.subckt dco
+ vdd vss ibias en ch0 ch1 ch2 ch3 ch4 ch5 ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10
+ ct11 ct12 ct13 ct14 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14
+ ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 ft31
+ ft32 ft33 ft34 ft35 ft36 ft37 ft38 ft39 ft40 ft41 ft42 ft43 ft44 ft45 ft46 ft47 ft48
+ ft49 ft50 ft51 ft52 ft53 ft54 ft55 ft56 ft57 ft58 ft59 ft60 ft61 ft62 ft63 bufp bufn
+ ckv tankp tankn

* Core and tank
xinductor tankp tankn tank_inductor
xcore     tankp tankn tail vdd vss dco_core
xmirror   ibias en tail bias_n vdd vss tail_mirror
xpad      tankp tankn vdd vss tank_pad

* Banks
xchannel  tankp tankn ch0 ch1 ch2 ch3 ch4 ch5 vdd vss channel_bank
xcoarse   tankp tankn
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 vdd vss coarse_bank
xfine     tankp tankn
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18
+ ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 ft31 ft32 ft33 ft34 ft35
+ ft36 ft37 ft38 ft39 ft40 ft41 ft42 ft43 ft44 ft45 ft46 ft47 ft48 ft49 ft50 ft51 ft52
+ ft53 ft54 ft55 ft56 ft57 ft58 ft59 ft60 ft61 ft62 ft63 vdd vss fine_array

* Buffer and dividers
xbuffer   tankp tankn bufp bufn bias_n vdd vss cml_buffer
xdiv2     bufp bufn div2 vlogic bias_n en vdd vss cml_div2
xdiv4     div2 ckv en vlogic vss vdd tspc_div4

* Estimated wire loads
* Routing between the blocks only; each block carries its own wiring.
* Tank rails run about 150 um across the banks, about 15 fF a side.
ctankp_wire tankp vss 15f
ctankn_wire tankn vss 15f
ctail_wire  tail  vss 5f
cbias_wire  bias_n vss 10f
cdiv2_wire  div2  vss 3f

.ends dco
