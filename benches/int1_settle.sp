* =============================================================================
* int1_settle.sp                    settling of the SPICE-level integrator
* =============================================================================
.include $ROOT/spice/integrator1.spice
.include $ROOT/benches/int1_settle.inc
.end
