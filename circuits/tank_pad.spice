* ============================================================================
* tank_pad.spice : fixed MOS capacitance that centres the band
* ============================================================================

.subckt tank_pad tankp tankn vdd vss

* ----------------------------------------------------------------------------
* Accumulation capacitors
* ----------------------------------------------------------------------------
* PMOS with gate on vdd, and source, drain and n-well on the tank. The gate
* then sits 0.6 V or more above the well over the whole swing, so the well
* surface stays accumulated and the capacitance moves under 1% with amplitude
* and between corners. A gate on the tank was rejected because the tank falls
* near 0.1 V at the trough, below the accumulation knee. Note that the gate
* follows vdd, so the pad adds about 10%/V of its value to supply pushing.
* L 0.35 holds Q near 50. At L 0.25 the capacitance moves 1.3% between
* corners, and at L 0.5 the Q falls to 33.
xpadp  tankp vdd tankp tankp  sky130_fd_pr__pfet_01v8  w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 m=38
xpadn  tankn vdd tankn tankn  sky130_fd_pr__pfet_01v8  w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 m=38

* ----------------------------------------------------------------------------
* Estimated parasitics
* ----------------------------------------------------------------------------
* n-well to substrate junction, about 870 um2 a side at 0.6 V reverse bias
cwellp  tankp  vss  57f
cwelln  tankn  vss  57f

* estimated wire loads
cwirep  tankp  vss  5f
cwiren  tankn  vss  5f

.ends tank_pad
