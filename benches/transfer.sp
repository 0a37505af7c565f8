* =============================================================================
* transfer.sp                        DC transfer point, vin from the row
* =============================================================================
.include $ROOT/benches/modulator.inc
.end
