* ============================================================================
* tail_mirror.spice : core tail mirror, enable and CML bias
* ============================================================================

.subckt tail_mirror ibias en tail bias_n vdd vss

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
* The NMOS is wide to hold en_b at vss against the tail switch's gate-drain
* charge, about 0.1 pF, while the tail rises at start-up.
xinvp  en_b en vdd vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvn  en_b en vss vss  sky130_fd_pr__nfet_01v8  w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
* The bench current flows here whenever it is applied, whatever the state of
* en. The mirror gate stays biased, so enabling the tail needs no slewing.
xref   ibias ibias vdd vdd  sky130_fd_pr__pfet_01v8  w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* ----------------------------------------------------------------------------
* Core tail
* ----------------------------------------------------------------------------
* 29 units rather than 25, because the tail runs at about 0.5 V Vsd against
* the diode's 1 V and channel-length modulation at L 0.25 costs 15% of the copy.
xtail  tail_sw ibias vdd vdd  sky130_fd_pr__pfet_01v8  w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=29

* Sized for about 20 mV at 2.5 mA, which the stack can spare.
xtsw   tail en_b tail_sw vdd  sky130_fd_pr__pfet_01v8  w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8

* ----------------------------------------------------------------------------
* CML bias
* ----------------------------------------------------------------------------
* 100 uA into four reference units of 1 um / 0.5 um (25 uA each). The copy is
* 10% wider than a mirror unit because it runs at 0.75 V Vsd against 1 V.
xcopy  copy_sw ibias vdd vdd  sky130_fd_pr__pfet_01v8  w=44 l=0.25 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
xcsw   bias_n en_b copy_sw vdd  sky130_fd_pr__pfet_01v8  w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xbias  bias_n bias_n vss vss  sky130_fd_pr__nfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xclamp bias_n en_b vss vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cwireb  ibias    vss  20f
cwiret  tail_sw  vss  10f
cwirec  copy_sw  vss  2f
cwiree  en_b     vss  5f
cwiren  bias_n   vss  20f

.ends tail_mirror
