headroom of the core stack at its balanced operating point
* ============================================================================
* headroom.sp : core stack headroom and tank common mode
* ============================================================================

.option method=gear

* ----------------------------------------------------------------------------
* Supply, bias and enable
* ----------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
ibench   ibias  0      100u
venable  en_src 0      {vdd}
renable  en_src en     1k

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xmirror  ibias en tail bias_n vdd 0  tail_mirror
vsensep  tankp corep  0
vsensen  tankn coren  0
vsenset  tail  coretail 0
xcore    corep coren coretail vdd 0  dco_core
xind     tankp tankn                 tank_inductor
xpad     tankp tankn vdd 0           tank_pad

* ----------------------------------------------------------------------------
* Stand-in loads
* ----------------------------------------------------------------------------
* banks at mid-scale, 0.45 pF differential
xbanks   tankp tankn  sky130_fd_pr__cap_mim_m3_1  w=14.8 l=14.8 mf=1
* CML buffer inputs, a 0.13 pF MIM into the pair's gate, about 15 fF a side
xbufp    tankp 0      sky130_fd_pr__cap_mim_m3_1  w=2.7 l=2.7 mf=1
xbufn    tankn 0      sky130_fd_pr__cap_mim_m3_1  w=2.7 l=2.7 mf=1
* CML tails on bias_n, 24 units in the buffer and 57 in the divider
xtails   0 bias_n 0 0  sky130_fd_pr__nfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=81

* differential probe current for the core admittance
iprobe   tankn tankp  dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Balanced operating point
* ----------------------------------------------------------------------------
* headroom_mv is what the tail keeps beyond its own Vdsat, that is vdd less
* Vgs, Vsg, the enable switch and the tail's Vdsat. It is negative when the
* tail has left saturation before the oscillation starts.
op
let vgs_n   = v(tankn)
let vsg_p   = v(tail) - v(tankn)
let vsd_sw  = v(xmirror.tail_sw) - v(tail)
let vsd_t   = v(vdd) - v(xmirror.tail_sw)
let vdsat_t = abs(@m.xmirror.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let room    = vsd_t - vdsat_t
let cm      = (v(tankp) + v(tankn)) / 2
* The core is extracted finger by finger, so its current is read from the
* tail's sense source rather than from its devices.
let itail   = i(vsenset)

let headroom_mv   = room * 1000
let tank_cm_v     = cm
let vgs_n_mv      = vgs_n * 1000
let vsg_p_mv      = vsg_p * 1000
let vsd_switch_mv = vsd_sw * 1000
let vsd_tail_mv   = vsd_t * 1000
let vdsat_tail_mv = vdsat_t * 1000
let itail_ma      = itail * 1000

echo "headroom_mv = $&headroom_mv"
echo "tank_cm_v = $&tank_cm_v"
echo "vgs_n_mv = $&vgs_n_mv"
echo "vsg_p_mv = $&vsg_p_mv"
echo "vsd_switch_mv = $&vsd_switch_mv"
echo "vsd_tail_mv = $&vsd_tail_mv"
echo "vdsat_tail_mv = $&vdsat_tail_mv"
echo "itail_ma = $&itail_ma"

* ----------------------------------------------------------------------------
* Small-signal core admittance at 2.4 GHz
* ----------------------------------------------------------------------------
ac lin 1 2.4e9 2.4e9
let icore     = (i(vsensep) - i(vsensen)) / 2
let ycore     = icore / (v(tankp) - v(tankn))
let core_c_ff = imag(ycore) / (2 * pi * 2.4e9) * 1e15
let core_g_ms = real(ycore) * 1000

echo "core_c_ff = $&core_c_ff"
echo "core_g_ms = $&core_g_ms"
.endc
.end
