divider chain from the tank to DCO/8 at the tank's own operating point
* ============================================================================
* divider.sp : divider chain at the tank's common mode and least swing
* ============================================================================

.option method=gear reltol=1e-4

* At the lowest carrier (channel 63, every modulation unit on) the tank sits
* at 0.54 to 0.59 V over the corners and swings 0.390 V a side at ss_cold, its
* least, at 0.58 V. The chain is driven there at 70% of that swing.
.param fin=2.75e9 amp=0.272 vcm=0.58
.param ten=0.5n tbias=2n
.param tsettle=15n periods=6
.csparam fin={fin}
.csparam tsettle={tsettle}
.csparam periods={periods}

* ----------------------------------------------------------------------------
* Supply, enable and bias
* ----------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vss vss 0 0

Ven en_drive 0 PULSE(0 {vdd} {ten} 50p 50p 1 2)
Ren en_drive en 1k

* bias_n comes from the tail mirror, as in the whole circuit, so its copy's
* headroom and mismatch reach the chain. The core at its balanced point
* (tankp and tankn joined, each pair diode-connected) loads the tail.
Ibias ibias 0 100u
Xmirror ibias en tail bias_n vdd vss tail_mirror
Xcore   balance balance tail vdd vss dco_core
Ctail   tail vss 5f

* ----------------------------------------------------------------------------
* Tank drive
* ----------------------------------------------------------------------------
* 100 ohm a side, about the loaded tank's own impedance at resonance.
Vtankp drivep 0 SIN({vcm} {amp} {fin})
Vtankn driven 0 SIN({vcm} {-amp} {fin})
Rtankp drivep tankp 100
Rtankn driven tankn 100

* ----------------------------------------------------------------------------
* Chain, with the wiring loads of the whole circuit
* ----------------------------------------------------------------------------
Xbuffer tankp tankn bufp bufn bias_n vdd vss cml_buffer
Xdiv2   bufp bufn div2 vlogic bias_n en vdd vss cml_div2
Xdiv4   div2 ckv en vlogic vss vdd tspc_div4
Cckv    ckv  vss 20f
Cbias   bias_n vss 10f
Cdiv2   div2 vss 3f

.control
set num_threads=1
save v(ckv) v(bufp) v(bufn) i(Vdd)
* ckv edges are counted from tsettle, after the bias, the start control and
* the logic supply have settled at every corner.
let tstop = tsettle + (periods + 2) * 8 / fin
tran 1p $&tstop 0 5p

let vmid = 0.5 * @Vdd[dc]
let rise_last = 1 + periods
let t_first = -1
let t_last = -1
meas tran t_first when v(ckv)=$&vmid rise=1 td=$&tsettle > /dev/null
meas tran t_last when v(ckv)=$&vmid rise=$&rise_last td=$&tsettle > /dev/null

* The figures are printed only when both measures found their edges, so a
* chain that stops counting leaves div_ratio missing and the row fails.
if t_first > 0
  if t_last > t_first
    let ratio = fin * (t_last - t_first) / periods
    let idd = 1
    let diff_max = -10
    let diff_min = 10
    meas tran idd avg i(Vdd) from=$&t_first to=$&t_last > /dev/null
    let bufdiff = v(bufp) - v(bufn)
    meas tran diff_max max bufdiff from=$&t_first to=$&t_last > /dev/null
    meas tran diff_min min bufdiff from=$&t_first to=$&t_last > /dev/null
    echo "div_ratio = $&ratio"
    if idd < 0
      let idd_ma = -1000 * idd
      echo "idd_ma = $&idd_ma"
    end
    if diff_max > diff_min
      let buf_swing_v = 0.5 * (diff_max - diff_min)
      echo "buf_swing_v = $&buf_swing_v"
    end
  end
end
.endc

.end
