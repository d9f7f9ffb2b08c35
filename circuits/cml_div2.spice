* ============================================================================
* cml_div2.spice : CML divide-by-2 with CML-to-CMOS converter
* ============================================================================

.subckt cml_div2 bufp bufn div2 vlogic bias_n en vdd vss

* ----------------------------------------------------------------------------
* Latch loop
* ----------------------------------------------------------------------------
* The master tracks while bufp is high and the slave while bufn is high. The
* crossed feedback into the master makes the loop divide by 2.
Xmaster q2n q2p bufp bufn q1p q1n bias_n vdd vss cml_div2_latch
Xslave  q1p q1n bufn bufp q2p q2n bias_n vdd vss cml_div2_latch

* ----------------------------------------------------------------------------
* Start control
* ----------------------------------------------------------------------------
* Reset is held until en is high and a sense copy of the tail bias conducts.
* Releasing it before the tails carry current would leave both latch outputs
* at vdd, a symmetric state from which a transient never leaves.
Xsense_n sense bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ one bias unit, 25 uA when the bias is up
Xsense_p sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ long and weak, a few uA
Xready_n ready sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ minimum logic
Xready_p ready sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ twice the NMOS for a central trip point

* reset = not (en and ready)
Xnand_pa reset en    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ as in the inverter
Xnand_pb reset ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ as in the inverter
Xnand_na reset ready stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ doubled for the series stack
Xnand_nb stack en    vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                            $ doubled for the series stack
Xreset_cap reset vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2       $ 9 fF, keeps the en edge's kick on reset inside the supply

* forced state q1 = 1, q2 = 0, converter output low
Xforce_q1 q1n reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ about 90 uA, a 90 mV offset while the tails are off
Xforce_q2 q2p reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ about 90 uA, a 90 mV offset while the tails are off
Xforce_slice slice reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ the converter is off in reset
Xslice_cap slice vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2       $ 9 fF, holds slice near vss while the converter tail starts

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
* The slave output sits within 0.6 V of vdd, too high for an NMOS pair to
* reach below vdd/2 at ss_cold. It is coupled through MIM capacitors onto
* gates that take their DC level from bias_n, where the two opposite
* signals cancel.
Xcouple_p q2p gatep sky130_fd_pr__cap_mim_m3_1 w=5 l=5        $ 50 fF, 160 MHz corner with 20 kohm
Xcouple_n q2n gaten sky130_fd_pr__cap_mim_m3_1 w=5 l=5        $ 50 fF, 160 MHz corner with 20 kohm
Xgate_bias_p bias_n gatep vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm
Xgate_bias_n bias_n gaten vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm

Xconv_p mirror gatep conv_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                            $ steers 0.2 mA on a 0.6 V swing
Xconv_n slice  gaten conv_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                            $ matches Xconv_p
Xconv_tail conv_tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ 8 bias units, 0.2 mA
Xmirror_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                          $ wide for headroom at ss_cold
Xmirror_o slice  mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                          $ matches Xmirror_d

* output inverters, on the logic supply
Xinv1_n sharp slice vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                            $ minimum logic
Xinv1_p sharp slice vlogic vlogic sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.37 as=0.37 pd=3.10 ps=3.10                            $ three times the NMOS, trip point near mid-supply
Xinv2_n div2 sharp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ drives the TSPC clock, about 8 fF
Xinv2_p div2 sharp vlogic vlogic sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                            $ twice the NMOS

* ----------------------------------------------------------------------------
* Logic supply
* ----------------------------------------------------------------------------
* The output inverters and the TSPC divider run from 0.9 of vdd, less about
* 0.1 V of load drop. Their floating nodes are pushed 0.15 to 0.2 V past the
* rails by clock coupling, which from a full vdd of 1.89 V puts 2.1 V across
* a device at ff_hot. The TSPC still counts to 1.7 GHz at 1.45 V at ss_cold.
Xlogic_top vdd vlogic vss sky130_fd_pr__res_high_po w=1 l=2.1  $ 1.05 kohm, with Xlogic_bot 0.9 of vdd
Xlogic_bot vlogic vss vss sky130_fd_pr__res_high_po w=1 l=28   $ 9.5 kohm, 0.95 kohm source, 0.17 mA
Xlogic_cap vss vlogic vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=4
+ ad=5.8 as=5.8 pd=40.58 ps=40.58                            $ about 1.4 pF, settles in 1.3 ns with the divider source

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwire_q1p    q1p    vss 3f
Cwire_q1n    q1n    vss 3f
Cwire_q2p    q2p    vss 3f
Cwire_q2n    q2n    vss 3f
Cwire_gatep  gatep  vss 2f
Cwire_gaten  gaten  vss 2f
Cwire_mirror mirror vss 1f
Cwire_slice  slice  vss 1f
Cwire_sharp  sharp  vss 1f
Cwire_div2   div2   vss 3f
Cwire_vlogic vlogic vss 10f
Cwire_reset  reset  vss 2f
Cwire_sense  sense  vss 0.5f
Cwire_ready  ready  vss 0.5f

.ends cml_div2

* ============================================================================
* CML latch, tracking while clkp is high
* ============================================================================

.subckt cml_div2_latch dp dn clkp clkn qp qn bias_n vdd vss

Xloadp vdd qp vss sky130_fd_pr__res_high_po w=1.41 l=3.2     $ 1 kohm, 0.6 V swing at 0.6 mA
Xloadn vdd qn vss sky130_fd_pr__res_high_po w=1.41 l=3.2     $ 1 kohm, 0.6 V swing at 0.6 mA

* track pair
Xtrack_p qn dp track vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16                            $ switches 0.6 mA on the 0.6 V swing
Xtrack_n qp dn track vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16                            $ matches Xtrack_p

* hold pair
Xhold_p qn qp hold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16                            $ loop gain above 1 even at half the tail current
Xhold_n qp qn hold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16                            $ matches Xhold_p

* clock pair and tail
Xclock_p track clkp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16                          $ steers 0.6 mA on the buffer swing
Xclock_n hold  clkn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16                          $ matches Xclock_p
Xtail tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ 24 bias units, 0.6 mA

Cwire_track track vss 1f
Cwire_hold  hold  vss 1f
Cwire_tail  tail  vss 1f

.ends cml_div2_latch
