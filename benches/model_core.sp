model_core : DC currents of the lone core and of the tail mirror
* ============================================================================
* model_core.sp : core currents over both tank nodes and the tail voltage
* ============================================================================
* The tail is held at each voltage in turn while both tank nodes sweep
* -0.3 to 1.5 V, so that a trough below ground is covered. Rows of
* model_core.txt hold the two tank voltages, the tail voltage, the currents
* that the core drives into each tank node and the current that it draws
* from the tail. model_mirror.txt holds the mirror's output current against
* its drain voltage. The drawn core is extracted finger by finger, 168
* devices against the schematic's 4, so the grid is 50 mV on the tank nodes
* and 100 mV on the tail: at 25 and 50 mV it took 8 minutes a corner.

vdd vdd 0 {vdd}

* core
vcorep corep 0 0.55
vcoren coren 0 0.55
vtail  tail  0 1.3
xcore  corep coren tail vdd 0 dco_core

* mirror into a held drain
ibias   ibias 0 100u
ven     en_drive 0 {vdd}
ren     en_drive en 1k
vmirror drain 0 1.3
xmirror ibias en drain bias_n vdd 0 tail_mirror

.control
set num_threads=1
set wr_singlescale
shell rm -f model_core.txt model_mirror.txt
let supply = @vdd[dc]
let top = supply + 0.001

dc vmirror 0.8 $&supply 0.02
let mirror = i(vmirror)
wrdata model_mirror.txt mirror
destroy

set appendwrite
let level = 0.9
while level < top
  alter vtail dc = $&level
  dc vcorep -0.3 1.5 0.05 vcoren -0.3 1.5 0.05
  let positive = v(corep)
  let negative = v(coren)
  let tail_level = v(tail)
  let into_p = i(vcorep)
  let into_n = i(vcoren)
  let from_tail = -i(vtail)
  wrdata model_core.txt positive negative tail_level into_p into_n from_tail
  destroy
  let level = level + 0.1
end
.endc

.end
