* ============================================================================
* fine_unit.spice : switched MOS-capacitor pair, one fine step
* ============================================================================

* The capacitor width (2.0 um on both lines) alone sets the step, about
* 0.30 fF at tt for the core's 0.53 V swing on each side around 0.55 V, and
* 125 kHz at 2.30 GHz at ss_cold. Change both lines together, with their
* junction figures. Reasons sit on their own lines above the devices, because
* netgen reads a trailing comment as parameters. The unit carries no wire
* load, since the fine array is simulated from its extracted layout.

.subckt fine_unit tankp tankn ft vdd vss

* capacitor pair, width sets the step at minimum L
xcapp   shared tankp shared vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xcapn   shared tankn shared vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* driver, minimum because it loads only the shared node
xdrivep shared ft vdd vdd       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xdriven shared ft vss vss       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

.ends fine_unit
