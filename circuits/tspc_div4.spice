* ============================================================================
* tspc_div4.spice : TSPC divide-by-4 giving DCO/8
* ============================================================================

.subckt tspc_div4 div2 ckv enable vdd vss vdd_out

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* vdd is the divider's logic supply, 0.9 of the chip supply. The enable input
* swings to the chip supply, so it drives only this inverter's gates, and en is
* a copy at the logic supply for the stages.
Xenb_n enb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ minimum logic
Xenb_p enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ twice the NMOS
Xen_n  en  enb    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ minimum logic
Xen_p  en  enb    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ twice the NMOS

* ----------------------------------------------------------------------------
* Toggle stages
* ----------------------------------------------------------------------------
* The second stage is clocked by a non-inverting copy of the first stage's
* output, so its clock is low while en is low and release gives it no edge.
Xfirst  div2   state1 en enb vdd vss tspc_div4_toggle
Xbuf1_n clk2_b state1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ minimum logic
Xbuf1_p clk2_b state1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ twice the NMOS
Xbuf2_n clk2   clk2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ drives the second stage clock, about 6 fF
Xbuf2_p clk2   clk2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94                            $ twice the NMOS
Xsecond clk2   state2 en enb vdd vss tspc_div4_toggle

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------
* The last inverter runs from the chip supply (vdd_out), so ckv swings rail to
* rail for the logic that it clocks. Its input stops 0.1 of vdd short of that
* supply, which leaves the PMOS below threshold. At half this width the
* input's edge kicked ckv 55 mV past vdd at ss and 1.89 V.
Xdrv1_n ckv_b state2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ minimum logic
Xdrv1_p ckv_b state2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ twice the NMOS
Xdrv2_n ckv   ckv_b  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                            $ holds ckv against the input's kick
Xdrv2_p ckv   ckv_b  vdd_out vdd_out sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                            $ twice the NMOS

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwire_enb    enb    vss 2f
Cwire_en     en     vss 2f
Cwire_state1 state1 vss 0.5f
Cwire_clk2_b clk2_b vss 0.5f
Cwire_clk2   clk2   vss 1f
Cwire_state2 state2 vss 0.5f
Cwire_ckv_b  ckv_b  vss 0.5f
Cwire_ckv    ckv    vss 2f

.ends tspc_div4

* ============================================================================
* TSPC toggle stage, output inverted on each rising clock edge
* ============================================================================
* While en is low, node first is set high and the output is cleared, with its
* pull-up path opened, so the stage holds a known state for either clock level.

.subckt tspc_div4_toggle clk out en enb vdd vss

* input stage, transparent while clk is low
Xin_p1 in_mid out  vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ series pair, wider than the NMOS
Xin_p2 first  clk  in_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ series pair, wider than the NMOS
Xin_n  first  out  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ minimum
Xset   first  en   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ minimum, idle in operation

* precharged stage
Xpre_p second clk   vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ precharges within the low half
Xpre_n1 second first pre_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ series pair, fast discharge
Xpre_n2 pre_mid clk vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ series pair, fast discharge

* output stage, evaluates while clk is high
Xout_pe out_mid enb  vdd     vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.44 as=0.44 pd=3.58 ps=3.58                            $ series enable, wider to keep the rising edge
Xout_p  out     second out_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.44 as=0.44 pd=3.58 ps=3.58                            $ series pair with the enable
Xout_n1 out     second low_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ series pair
Xout_n2 low_mid clk    vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ series pair
Xclear  out     enb    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ minimum, the pull-up is open in reset

Cwire_first   first   vss 0.5f
Cwire_second  second  vss 0.5f
Cwire_out     out     vss 0.5f
Cwire_in_mid  in_mid  vss 0.2f
Cwire_pre_mid pre_mid vss 0.2f
Cwire_out_mid out_mid vss 0.2f
Cwire_low_mid low_mid vss 0.2f

.ends tspc_div4_toggle
