* ============================================================================
* voltage_record.spice : device voltage record of the whole oscillator
* ============================================================================
* The deck that includes this record instantiates the oscillator as xdut, a
* dco_coded or a subcircuit with the same inner names, sets the csparams
* tstop and tend, and keeps the record's nodes.

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Saved nodes
* ----------------------------------------------------------------------------
save v(vdd) v(tankp) v(tankn) v(ibias) v(en) v(bufp) v(bufn) v(ckv)
save v(xdut.ch0) v(xdut.ch5) v(xdut.ct0) v(xdut.ct14) v(xdut.ft0) v(xdut.ft63)
save v(xdut.xdco.tail) v(xdut.xdco.bias_n) v(xdut.xdco.div2) v(xdut.xdco.vlogic)
save v(xdut.xdco.xchannel.level) v(xdut.xdco.xchannel.bias0) v(xdut.xdco.xchannel.bias5)
* The banks are extracted flat, so their inner nets are named unit_net.
save v(xdut.xdco.xchannel.xbit0_0_platep) v(xdut.xdco.xchannel.xbit0_0_platen)
save v(xdut.xdco.xcoarse.xunit0_platep) v(xdut.xdco.xcoarse.xunit0_platen)
save v(xdut.xdco.xcoarse.level) v(xdut.xdco.xcoarse.xunit0_bias)
save v(xdut.xdco.xcoarse.xunit14_platep) v(xdut.xdco.xcoarse.xunit14_platen)
save v(xdut.xdco.xcoarse.xunit14_bias)
* The drawn array is extracted flat, so its inner nets are named unit_net.
save v(xdut.xdco.xfine.xunit0_shared) v(xdut.xdco.xfine.xunit63_shared)
save v(xdut.xdco.xmirror.en_b) v(xdut.xdco.xmirror.tail_sw) v(xdut.xdco.xmirror.copy_sw)
save v(xdut.xdco.xbuffer.common) v(xdut.xdco.xbuffer.gatep) v(xdut.xdco.xbuffer.gaten)
save v(xdut.xdco.xdiv2.q1p) v(xdut.xdco.xdiv2.q1n) v(xdut.xdco.xdiv2.q2p) v(xdut.xdco.xdiv2.q2n)
save v(xdut.xdco.xdiv2.xmaster.track) v(xdut.xdco.xdiv2.xmaster.hold) v(xdut.xdco.xdiv2.xmaster.tail)
save v(xdut.xdco.xdiv2.xslave.track) v(xdut.xdco.xdiv2.xslave.hold) v(xdut.xdco.xdiv2.xslave.tail)
save v(xdut.xdco.xdiv2.sense) v(xdut.xdco.xdiv2.ready) v(xdut.xdco.xdiv2.reset) v(xdut.xdco.xdiv2.stack)
save v(xdut.xdco.xdiv2.gatep) v(xdut.xdco.xdiv2.gaten) v(xdut.xdco.xdiv2.conv_tail)
save v(xdut.xdco.xdiv2.mirror) v(xdut.xdco.xdiv2.slice) v(xdut.xdco.xdiv2.sharp)
save v(xdut.xdco.xdiv4.enb) v(xdut.xdco.xdiv4.en) v(xdut.xdco.xdiv4.state1) v(xdut.xdco.xdiv4.clk2_b)
save v(xdut.xdco.xdiv4.clk2) v(xdut.xdco.xdiv4.state2) v(xdut.xdco.xdiv4.ckv_b)
save v(xdut.xdco.xdiv4.xfirst.first) v(xdut.xdco.xdiv4.xfirst.second) v(xdut.xdco.xdiv4.xfirst.in_mid)
save v(xdut.xdco.xdiv4.xfirst.pre_mid) v(xdut.xdco.xdiv4.xfirst.out_mid) v(xdut.xdco.xdiv4.xfirst.low_mid)
save v(xdut.xdco.xdiv4.xsecond.first) v(xdut.xdco.xdiv4.xsecond.second) v(xdut.xdco.xdiv4.xsecond.in_mid)
save v(xdut.xdco.xdiv4.xsecond.pre_mid) v(xdut.xdco.xdiv4.xsecond.out_mid) v(xdut.xdco.xdiv4.xsecond.low_mid)

tran 4p $&tstop 0 4p

* ----------------------------------------------------------------------------
* Pair and device maxima
* ----------------------------------------------------------------------------
* dev() is the largest of the six terminal pairs of one MOSFET over the
* record, in the order drain, gate, source, body.
define larger(x, y) 0.5 * (x + y + abs(x - y))
define pair(x, y) vecmax(abs(x - y))
define dev(d, g, s, b) larger(larger(larger(pair(d, g), pair(d, s)), larger(pair(d, b), pair(g, s))), larger(pair(g, b), pair(s, b)))

* channel units, bit 0 on and bit 5 off
* Bit 0's unit is the only channel unit whose plates keep their names in the
* extraction, because the units of one bit cannot be told apart. It is on at
* an odd channel code and off at an even one. Bit 5's inverter is off at
* channel 1.
let cplate = v(xdut.xdco.xchannel.xbit0_0_platep)
let nplate = v(xdut.xdco.xchannel.xbit0_0_platen)
let clevel = v(xdut.xdco.xchannel.level)
let channel = dev(cplate, v(xdut.ch0), nplate, 0)
let channel = larger(channel, dev(cplate, v(xdut.ch0), 0, 0))
let channel = larger(channel, dev(nplate, v(xdut.ch0), 0, 0))
let channel = larger(channel, dev(v(xdut.xdco.xchannel.bias0), v(xdut.ch0), clevel, clevel))
let channel = larger(channel, dev(v(xdut.xdco.xchannel.bias0), v(xdut.ch0), 0, 0))
let channel = larger(channel, dev(v(xdut.xdco.xchannel.bias5), v(xdut.ch5), clevel, clevel))
let channel = larger(channel, dev(v(xdut.xdco.xchannel.bias5), v(xdut.ch5), 0, 0))

* coarse units, unit 0 on and unit 14 off
let kpon  = v(xdut.xdco.xcoarse.xunit0_platep)
let knon  = v(xdut.xdco.xcoarse.xunit0_platen)
let kbon  = v(xdut.xdco.xcoarse.xunit0_bias)
let kpoff = v(xdut.xdco.xcoarse.xunit14_platep)
let knoff = v(xdut.xdco.xcoarse.xunit14_platen)
let kboff = v(xdut.xdco.xcoarse.xunit14_bias)
let klevel = v(xdut.xdco.xcoarse.level)
let coarse_on  = dev(kpon, v(xdut.ct0), knon, 0)
let coarse_on  = larger(coarse_on, dev(kpon, v(xdut.ct0), 0, 0))
let coarse_on  = larger(coarse_on, dev(knon, v(xdut.ct0), 0, 0))
let coarse_on  = larger(coarse_on, dev(kbon, v(xdut.ct0), klevel, klevel))
let coarse_on  = larger(coarse_on, dev(kbon, v(xdut.ct0), 0, 0))
let coarse_off = dev(kpoff, v(xdut.ct14), knoff, 0)
let coarse_off = larger(coarse_off, dev(kpoff, v(xdut.ct14), 0, 0))
let coarse_off = larger(coarse_off, dev(knoff, v(xdut.ct14), 0, 0))
let coarse_off = larger(coarse_off, dev(kboff, v(xdut.ct14), klevel, klevel))
let coarse_off = larger(coarse_off, dev(kboff, v(xdut.ct14), 0, 0))

* fine units, unit 0 on, unit 63 off
* A dummy has its line on vss, so it is biased exactly as an off unit.
let son  = v(xdut.xdco.xfine.xunit0_shared)
let soff = v(xdut.xdco.xfine.xunit63_shared)
let fine_on  = dev(son, v(tankp), son, 0)
let fine_on  = larger(fine_on, dev(son, v(tankn), son, 0))
let fine_on  = larger(fine_on, dev(son, v(xdut.ft0), v(vdd), v(vdd)))
let fine_on  = larger(fine_on, dev(son, v(xdut.ft0), 0, 0))
let fine_off = dev(soff, v(tankp), soff, 0)
let fine_off = larger(fine_off, dev(soff, v(tankn), soff, 0))
let fine_off = larger(fine_off, dev(soff, v(xdut.ft63), v(vdd), v(vdd)))
let fine_off = larger(fine_off, dev(soff, v(xdut.ft63), 0, 0))

* tank pad
let pad = larger(dev(v(tankp), v(vdd), v(tankp), v(tankp)), dev(v(tankn), v(vdd), v(tankn), v(tankn)))

* core
let tail = v(xdut.xdco.tail)
let core = larger(dev(v(tankp), v(tankn), 0, 0), dev(v(tankn), v(tankp), 0, 0))
let core = larger(core, dev(v(tankp), v(tankn), tail, tail))
let core = larger(core, dev(v(tankn), v(tankp), tail, tail))

* tail mirror and its switches
let enb    = v(xdut.xdco.xmirror.en_b)
let tailsw = v(xdut.xdco.xmirror.tail_sw)
let copysw = v(xdut.xdco.xmirror.copy_sw)
let biasn  = v(xdut.xdco.bias_n)
let mirror = dev(enb, v(en), v(vdd), v(vdd))
let mirror = larger(mirror, dev(enb, v(en), 0, 0))
let mirror = larger(mirror, dev(v(ibias), v(ibias), v(vdd), v(vdd)))
let mirror = larger(mirror, dev(tailsw, v(ibias), v(vdd), v(vdd)))
let mirror = larger(mirror, dev(tail, enb, tailsw, v(vdd)))
let mirror = larger(mirror, dev(copysw, v(ibias), v(vdd), v(vdd)))
let mirror = larger(mirror, dev(biasn, enb, copysw, v(vdd)))
let mirror = larger(mirror, dev(biasn, biasn, 0, 0))
let mirror = larger(mirror, dev(biasn, enb, 0, 0))

* CML buffer
let common = v(xdut.xdco.xbuffer.common)
let buffer = dev(v(bufn), v(xdut.xdco.xbuffer.gatep), common, 0)
let buffer = larger(buffer, dev(v(bufp), v(xdut.xdco.xbuffer.gaten), common, 0))
let buffer = larger(buffer, dev(common, biasn, 0, 0))

* CML divide-by-2, both latches, start control and converter
let q1p = v(xdut.xdco.xdiv2.q1p)
let q1n = v(xdut.xdco.xdiv2.q1n)
let q2p = v(xdut.xdco.xdiv2.q2p)
let q2n = v(xdut.xdco.xdiv2.q2n)
let mtrack = v(xdut.xdco.xdiv2.xmaster.track)
let mhold  = v(xdut.xdco.xdiv2.xmaster.hold)
let mtail  = v(xdut.xdco.xdiv2.xmaster.tail)
let strack = v(xdut.xdco.xdiv2.xslave.track)
let shold  = v(xdut.xdco.xdiv2.xslave.hold)
let stail  = v(xdut.xdco.xdiv2.xslave.tail)
let divider = dev(q1n, q2n, mtrack, 0)
let divider = larger(divider, dev(q1p, q2p, mtrack, 0))
let divider = larger(divider, dev(q1n, q1p, mhold, 0))
let divider = larger(divider, dev(q1p, q1n, mhold, 0))
let divider = larger(divider, dev(mtrack, v(bufp), mtail, 0))
let divider = larger(divider, dev(mhold, v(bufn), mtail, 0))
let divider = larger(divider, dev(mtail, biasn, 0, 0))
let divider = larger(divider, dev(q2n, q1p, strack, 0))
let divider = larger(divider, dev(q2p, q1n, strack, 0))
let divider = larger(divider, dev(q2n, q2p, shold, 0))
let divider = larger(divider, dev(q2p, q2n, shold, 0))
let divider = larger(divider, dev(strack, v(bufn), stail, 0))
let divider = larger(divider, dev(shold, v(bufp), stail, 0))
let divider = larger(divider, dev(stail, biasn, 0, 0))
let sense = v(xdut.xdco.xdiv2.sense)
let ready = v(xdut.xdco.xdiv2.ready)
let reset = v(xdut.xdco.xdiv2.reset)
let stack = v(xdut.xdco.xdiv2.stack)
let divider = larger(divider, dev(sense, biasn, 0, 0))
let divider = larger(divider, dev(sense, 0, v(vdd), v(vdd)))
let divider = larger(divider, dev(ready, sense, 0, 0))
let divider = larger(divider, dev(ready, sense, v(vdd), v(vdd)))
let divider = larger(divider, dev(reset, v(en), v(vdd), v(vdd)))
let divider = larger(divider, dev(reset, ready, v(vdd), v(vdd)))
let divider = larger(divider, dev(reset, ready, stack, 0))
let divider = larger(divider, dev(stack, v(en), 0, 0))
let divider = larger(divider, dev(q1n, reset, 0, 0))
let divider = larger(divider, dev(q2p, reset, 0, 0))
let gatep = v(xdut.xdco.xdiv2.gatep)
let gaten = v(xdut.xdco.xdiv2.gaten)
let ctail = v(xdut.xdco.xdiv2.conv_tail)
let cmirr = v(xdut.xdco.xdiv2.mirror)
let slice = v(xdut.xdco.xdiv2.slice)
let sharp = v(xdut.xdco.xdiv2.sharp)
let div2  = v(xdut.xdco.div2)
let vlogic = v(xdut.xdco.vlogic)
let divider = larger(divider, dev(slice, reset, 0, 0))
let divider = larger(divider, dev(cmirr, gatep, ctail, 0))
let divider = larger(divider, dev(slice, gaten, ctail, 0))
let divider = larger(divider, dev(ctail, biasn, 0, 0))
let divider = larger(divider, dev(cmirr, cmirr, v(vdd), v(vdd)))
let divider = larger(divider, dev(slice, cmirr, v(vdd), v(vdd)))
let divider = larger(divider, dev(sharp, slice, 0, 0))
let divider = larger(divider, dev(sharp, slice, vlogic, vlogic))
let divider = larger(divider, dev(div2, sharp, 0, 0))
let divider = larger(divider, dev(div2, sharp, vlogic, vlogic))
let divider = larger(divider, dev(0, vlogic, 0, 0))

* TSPC divide-by-4, enable, both toggle stages and the drivers
let enb4   = v(xdut.xdco.xdiv4.enb)
let state1 = v(xdut.xdco.xdiv4.state1)
let clk2b  = v(xdut.xdco.xdiv4.clk2_b)
let clk2   = v(xdut.xdco.xdiv4.clk2)
let state2 = v(xdut.xdco.xdiv4.state2)
let ckvb   = v(xdut.xdco.xdiv4.ckv_b)
let en4    = v(xdut.xdco.xdiv4.en)
let tspc = dev(enb4, v(en), 0, 0)
let tspc = larger(tspc, dev(enb4, v(en), vlogic, vlogic))
let tspc = larger(tspc, dev(en4, enb4, 0, 0))
let tspc = larger(tspc, dev(en4, enb4, vlogic, vlogic))
let tspc = larger(tspc, dev(clk2b, state1, 0, 0))
let tspc = larger(tspc, dev(clk2b, state1, vlogic, vlogic))
let tspc = larger(tspc, dev(clk2, clk2b, 0, 0))
let tspc = larger(tspc, dev(clk2, clk2b, vlogic, vlogic))
let tspc = larger(tspc, dev(ckvb, state2, 0, 0))
let tspc = larger(tspc, dev(ckvb, state2, vlogic, vlogic))
let tspc = larger(tspc, dev(v(ckv), ckvb, 0, 0))
let tspc = larger(tspc, dev(v(ckv), ckvb, v(vdd), v(vdd)))
* toggle stages, each with its own clock and output
foreach index 1 2
  if $index = 1
    set stage = xfirst
    let clk = div2
    let out = state1
  else
    set stage = xsecond
    let clk = clk2
    let out = state2
  end
  let first = v(xdut.xdco.xdiv4.{$stage}.first)
  let second = v(xdut.xdco.xdiv4.{$stage}.second)
  let in_mid = v(xdut.xdco.xdiv4.{$stage}.in_mid)
  let pre_mid = v(xdut.xdco.xdiv4.{$stage}.pre_mid)
  let out_mid = v(xdut.xdco.xdiv4.{$stage}.out_mid)
  let low_mid = v(xdut.xdco.xdiv4.{$stage}.low_mid)
  let tspc = larger(tspc, dev(in_mid, out, vlogic, vlogic))
  let tspc = larger(tspc, dev(first, clk, in_mid, vlogic))
  let tspc = larger(tspc, dev(first, out, 0, 0))
  let tspc = larger(tspc, dev(first, en4, vlogic, vlogic))
  let tspc = larger(tspc, dev(second, clk, vlogic, vlogic))
  let tspc = larger(tspc, dev(second, first, pre_mid, 0))
  let tspc = larger(tspc, dev(pre_mid, clk, 0, 0))
  let tspc = larger(tspc, dev(out_mid, enb4, vlogic, vlogic))
  let tspc = larger(tspc, dev(out, second, out_mid, vlogic))
  let tspc = larger(tspc, dev(out, second, low_mid, 0))
  let tspc = larger(tspc, dev(low_mid, clk, 0, 0))
  let tspc = larger(tspc, dev(out, enb4, 0, 0))
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let vmax = larger(larger(channel, larger(coarse_on, coarse_off)), larger(fine_on, fine_off))
let vmax = larger(vmax, larger(larger(pad, core), larger(mirror, buffer)))
let vmax = larger(vmax, larger(divider, tspc))

* The swing is taken over the 2 ns before tend and the 2 ns before that, so
* a record that has not settled by then shows as growth.
let tlate = tend - 2n
let tearly = tend - 4n
let swing_late = -1
let swing_early = -1
let cm_late = -1
meas tran swing_late pp v(tankp) from=$&tlate to=$&tend > /dev/null
meas tran swing_early pp v(tankp) from=$&tearly to=$&tlate > /dev/null
meas tran cm_late avg v(tankp) from=$&tlate to=$&tend > /dev/null
if swing_late > 0
  if swing_early > 0
    let growth_pct = 100 * (swing_late - swing_early) / swing_early
    let tank_swing_v = swing_late / 2
    echo "tank_swing_v = $&tank_swing_v"
    echo "swing_growth_pct = $&growth_pct"
  end
end
if cm_late > 0
  echo "tank_cm_v = $&cm_late"
end

echo "channel_v = $&channel"
echo "coarse_on_v = $&coarse_on"
echo "coarse_off_v = $&coarse_off"
echo "fine_on_v = $&fine_on"
echo "fine_off_v = $&fine_off"
echo "pad_v = $&pad"
echo "core_v = $&core"
echo "mirror_v = $&mirror"
echo "buffer_v = $&buffer"
echo "divider_v = $&divider"
echo "tspc_v = $&tspc"
echo "vmax_v = $&vmax"
.endc
