* =============================================================================
* int1_settle_cell.sp               settling of the drawn integrator
* =============================================================================
.include $ROOT/benches/int1_settle.inc
.end
