* ============================================================================
* fine_array.spice : 64 thermometer fine units with a dummy ring
* ============================================================================

* The units sit on a 10 x 10 grid, the 64 active ones in the inner 8 x 8 and
* 36 dummies in the outer ring. Each unit is its own instance so that it draws
* its own mismatch.
*
* Dummy ft inputs are tied to vss, so their drivers hold the shared node at vdd
* and the dummies never switch. Their gates stay on tankp and tankn, so the
* edge units see the same neighbours as the inner ones and the dummies add
* only a fixed off-state load.
*
* The unit is defined in fine_unit.spice, which is read with this file. The
* drawn array (layout/fine_array.tcl) is simulated from its extraction, which
* gives the wire loads.

.subckt fine_array tankp tankn ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12
+ ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29
+ ft30 ft31 ft32 ft33 ft34 ft35 ft36 ft37 ft38 ft39 ft40 ft41 ft42 ft43 ft44 ft45 ft46
+ ft47 ft48 ft49 ft50 ft51 ft52 ft53 ft54 ft55 ft56 ft57 ft58 ft59 ft60 ft61 ft62 ft63
+ vdd vss

* active units
xunit0  tankp tankn ft0  vdd vss fine_unit
xunit1  tankp tankn ft1  vdd vss fine_unit
xunit2  tankp tankn ft2  vdd vss fine_unit
xunit3  tankp tankn ft3  vdd vss fine_unit
xunit4  tankp tankn ft4  vdd vss fine_unit
xunit5  tankp tankn ft5  vdd vss fine_unit
xunit6  tankp tankn ft6  vdd vss fine_unit
xunit7  tankp tankn ft7  vdd vss fine_unit
xunit8  tankp tankn ft8  vdd vss fine_unit
xunit9  tankp tankn ft9  vdd vss fine_unit
xunit10 tankp tankn ft10 vdd vss fine_unit
xunit11 tankp tankn ft11 vdd vss fine_unit
xunit12 tankp tankn ft12 vdd vss fine_unit
xunit13 tankp tankn ft13 vdd vss fine_unit
xunit14 tankp tankn ft14 vdd vss fine_unit
xunit15 tankp tankn ft15 vdd vss fine_unit
xunit16 tankp tankn ft16 vdd vss fine_unit
xunit17 tankp tankn ft17 vdd vss fine_unit
xunit18 tankp tankn ft18 vdd vss fine_unit
xunit19 tankp tankn ft19 vdd vss fine_unit
xunit20 tankp tankn ft20 vdd vss fine_unit
xunit21 tankp tankn ft21 vdd vss fine_unit
xunit22 tankp tankn ft22 vdd vss fine_unit
xunit23 tankp tankn ft23 vdd vss fine_unit
xunit24 tankp tankn ft24 vdd vss fine_unit
xunit25 tankp tankn ft25 vdd vss fine_unit
xunit26 tankp tankn ft26 vdd vss fine_unit
xunit27 tankp tankn ft27 vdd vss fine_unit
xunit28 tankp tankn ft28 vdd vss fine_unit
xunit29 tankp tankn ft29 vdd vss fine_unit
xunit30 tankp tankn ft30 vdd vss fine_unit
xunit31 tankp tankn ft31 vdd vss fine_unit
xunit32 tankp tankn ft32 vdd vss fine_unit
xunit33 tankp tankn ft33 vdd vss fine_unit
xunit34 tankp tankn ft34 vdd vss fine_unit
xunit35 tankp tankn ft35 vdd vss fine_unit
xunit36 tankp tankn ft36 vdd vss fine_unit
xunit37 tankp tankn ft37 vdd vss fine_unit
xunit38 tankp tankn ft38 vdd vss fine_unit
xunit39 tankp tankn ft39 vdd vss fine_unit
xunit40 tankp tankn ft40 vdd vss fine_unit
xunit41 tankp tankn ft41 vdd vss fine_unit
xunit42 tankp tankn ft42 vdd vss fine_unit
xunit43 tankp tankn ft43 vdd vss fine_unit
xunit44 tankp tankn ft44 vdd vss fine_unit
xunit45 tankp tankn ft45 vdd vss fine_unit
xunit46 tankp tankn ft46 vdd vss fine_unit
xunit47 tankp tankn ft47 vdd vss fine_unit
xunit48 tankp tankn ft48 vdd vss fine_unit
xunit49 tankp tankn ft49 vdd vss fine_unit
xunit50 tankp tankn ft50 vdd vss fine_unit
xunit51 tankp tankn ft51 vdd vss fine_unit
xunit52 tankp tankn ft52 vdd vss fine_unit
xunit53 tankp tankn ft53 vdd vss fine_unit
xunit54 tankp tankn ft54 vdd vss fine_unit
xunit55 tankp tankn ft55 vdd vss fine_unit
xunit56 tankp tankn ft56 vdd vss fine_unit
xunit57 tankp tankn ft57 vdd vss fine_unit
xunit58 tankp tankn ft58 vdd vss fine_unit
xunit59 tankp tankn ft59 vdd vss fine_unit
xunit60 tankp tankn ft60 vdd vss fine_unit
xunit61 tankp tankn ft61 vdd vss fine_unit
xunit62 tankp tankn ft62 vdd vss fine_unit
xunit63 tankp tankn ft63 vdd vss fine_unit

* dummy ring
xdummy0  tankp tankn vss  vdd vss fine_unit
xdummy1  tankp tankn vss  vdd vss fine_unit
xdummy2  tankp tankn vss  vdd vss fine_unit
xdummy3  tankp tankn vss  vdd vss fine_unit
xdummy4  tankp tankn vss  vdd vss fine_unit
xdummy5  tankp tankn vss  vdd vss fine_unit
xdummy6  tankp tankn vss  vdd vss fine_unit
xdummy7  tankp tankn vss  vdd vss fine_unit
xdummy8  tankp tankn vss  vdd vss fine_unit
xdummy9  tankp tankn vss  vdd vss fine_unit
xdummy10 tankp tankn vss  vdd vss fine_unit
xdummy11 tankp tankn vss  vdd vss fine_unit
xdummy12 tankp tankn vss  vdd vss fine_unit
xdummy13 tankp tankn vss  vdd vss fine_unit
xdummy14 tankp tankn vss  vdd vss fine_unit
xdummy15 tankp tankn vss  vdd vss fine_unit
xdummy16 tankp tankn vss  vdd vss fine_unit
xdummy17 tankp tankn vss  vdd vss fine_unit
xdummy18 tankp tankn vss  vdd vss fine_unit
xdummy19 tankp tankn vss  vdd vss fine_unit
xdummy20 tankp tankn vss  vdd vss fine_unit
xdummy21 tankp tankn vss  vdd vss fine_unit
xdummy22 tankp tankn vss  vdd vss fine_unit
xdummy23 tankp tankn vss  vdd vss fine_unit
xdummy24 tankp tankn vss  vdd vss fine_unit
xdummy25 tankp tankn vss  vdd vss fine_unit
xdummy26 tankp tankn vss  vdd vss fine_unit
xdummy27 tankp tankn vss  vdd vss fine_unit
xdummy28 tankp tankn vss  vdd vss fine_unit
xdummy29 tankp tankn vss  vdd vss fine_unit
xdummy30 tankp tankn vss  vdd vss fine_unit
xdummy31 tankp tankn vss  vdd vss fine_unit
xdummy32 tankp tankn vss  vdd vss fine_unit
xdummy33 tankp tankn vss  vdd vss fine_unit
xdummy34 tankp tankn vss  vdd vss fine_unit
xdummy35 tankp tankn vss  vdd vss fine_unit

.ends fine_array
