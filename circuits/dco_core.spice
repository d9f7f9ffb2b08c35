* ============================================================================
* dco_core.spice : complementary cross-coupled LC core
* ============================================================================

.subckt dco_core tankp tankn tail vdd vss

* The core carries no wire load, since it is simulated from its extracted
* layout.

* ----------------------------------------------------------------------------
* NMOS pair
* ----------------------------------------------------------------------------
* 26 fingers of 5 um at minimum L. The kit's Vth is about 0.7 V at L 0.15,
* so the pair is made wide to run near threshold and leave the tail its Vsd.
xna  tankp tankn vss vss  sky130_fd_pr__nfet_01v8  w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1
xnb  tankn tankp vss vss  sky130_fd_pr__nfet_01v8  w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1

* ----------------------------------------------------------------------------
* PMOS pair
* ----------------------------------------------------------------------------
* Twice the NMOS width, which brings gmp to about 70% of gmn. The bodies sit on
* tail, in their own n-well, so body effect does not add to the stack.
xpa  tankp tankn tail tail  sky130_fd_pr__pfet_01v8  w=260 l=0.15 nf=52 ad=37.7 as=39.15 pd=275.1 ps=285.7
xpb  tankn tankp tail tail  sky130_fd_pr__pfet_01v8  w=260 l=0.15 nf=52 ad=37.7 as=39.15 pd=275.1 ps=285.7

.ends dco_core
