core start-up at the hardest code, core drawn
* ============================================================================
* core_startup.sp : start-up at channel 63, every unit on
* ============================================================================
* The core is the drawn block, so every other block of the oscillator is read
* here from its schematic. Channel 63 with every coarse and fine unit on has
* the lowest carrier and the largest tank loss.

.include $ROOT/circuits/dco.spice
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/tail_mirror.spice
.include $ROOT/circuits/tank_pad.spice
.include $ROOT/circuits/channel_bank.spice
.include $ROOT/circuits/coarse_bank.spice
.include $ROOT/circuits/fine_array.spice
.include $ROOT/circuits/fine_unit.spice
.include $ROOT/circuits/cml_buffer.spice
.include $ROOT/circuits/cml_div2.spice
.include $ROOT/circuits/tspc_div4.spice

.param chcode=63 ctcode=15 ftcode=64

.include $ROOT/benches/startup_run.spice
.end
