startup time from enable to 90% of the final swing
* ============================================================================
* startup.sp : differential swing growth after en, transistors
* ============================================================================

.include $ROOT/circuits/dco.spice

* mid-scale codes
.param chcode=32 ctcode=8 ftcode=32

.include $ROOT/benches/startup_run.spice
.end
