* =============================================================================
* resonator_cell.sp                 a1 and g of the drawn integrator
* =============================================================================
.include $ROOT/benches/resonator.inc
.end
