* =============================================================================
* resonator.sp                      a1 and g of the SPICE-level integrator
* =============================================================================
.include $ROOT/spice/integrator1.spice
.include $ROOT/benches/resonator.inc
.end
