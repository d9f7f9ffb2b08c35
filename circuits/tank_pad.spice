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
* corners, and at L 0.5 the Q falls to 33. W 14.56 centres the band on the
* extracted tank, with channel 0 at least 1% above 2.50 GHz at ff_hot_rchigh
* and channel 63 at least 1% below 2.30 GHz at ss_cold_rclow. The window is
* about 0.3 um of W wide.
xpadp  tankp vdd tankp tankp  sky130_fd_pr__pfet_01v8  w=14.56 l=0.35 nf=4 ad=2.111 as=3.167 pd=15.72 ps=23.58 m=38
xpadn  tankn vdd tankn tankn  sky130_fd_pr__pfet_01v8  w=14.56 l=0.35 nf=4 ad=2.111 as=3.167 pd=15.72 ps=23.58 m=38

* ----------------------------------------------------------------------------
* Estimated parasitics
* ----------------------------------------------------------------------------
* n-well to substrate junction, about 635 um2 a side at 0.6 V reverse bias
cwellp  tankp  vss  41.5f
cwelln  tankn  vss  41.5f

* estimated wire loads
cwirep  tankp  vss  5f
cwiren  tankn  vss  5f

.ends tank_pad
