* ============================================================================
* cml_buffer.spice : CML buffer from the tank to the divider
* ============================================================================

.subckt cml_buffer tankp tankn bufp bufn bias_n vdd vss

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* The tank sits near 0.55 V, which leaves a DC-coupled pair's tail no headroom
* at ss_cold. The MIMs move the gates to 0.55 of vdd, so the tail keeps its
* current at the least tank swing. The gate bias is no higher because the
* tank's start-up overshoot rides on it, and with 0.6 of vdd and 30 kohm the
* gates reached 1.97 V at ss and 1.89 V.
Xcouple_p tankp gatep sky130_fd_pr__cap_mim_m3_1 w=8 l=8          $ 0.13 pF, passes 85% of the tank swing
Xcouple_n tankn gaten sky130_fd_pr__cap_mim_m3_1 w=8 l=8          $ matches Xcouple_p
Xgate_p   gatep ref vss sky130_fd_pr__res_high_po w=0.35 l=9.7    $ 10 kohm, clears the enable step in 1.3 ns
Xgate_n   gaten ref vss sky130_fd_pr__res_high_po w=0.35 l=9.7    $ matches Xgate_p

Xref_top  vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=78       $ 81 kohm, with Xref_bot 0.55 of vdd
Xref_bot  ref vss vss sky130_fd_pr__res_high_po w=0.35 l=95       $ 99 kohm, 10 uA
Xref_cap  ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10            $ 0.2 pF, holds ref against the second harmonic

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The shared resistor drops the output common mode by about 0.35 V, so the
* divider's clock pair keeps its drain-source headroom under the data pair.
Xshift vdd top    vss sky130_fd_pr__res_high_po w=2.85 l=4.5   $ 600 ohm at 0.6 mA
Xloadp top  bufp  vss sky130_fd_pr__res_high_po w=2.85 l=5.0   $ 700 ohm, 0.4 V swing a side
Xloadn top  bufn  vss sky130_fd_pr__res_high_po w=2.85 l=5.0   $ 700 ohm, 0.4 V swing a side

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
Xinp bufn gatep common vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=8.78 ps=13.16                            $ switches 0.6 mA on 0.24 V a side at the gate
Xinn bufp gaten common vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=8.78 ps=13.16                            $ matches Xinp
Xtail common bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ 24 bias units, 0.6 mA

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwire_bufp   bufp   vss 5f
Cwire_bufn   bufn   vss 5f
Cwire_top    top    vss 1f
Cwire_common common vss 2f
Cwire_gatep  gatep  vss 1f
Cwire_gaten  gaten  vss 1f
Cwire_ref    ref    vss 1f

.ends cml_buffer
