* =============================================================================
* convert.sp                         typical conversion of +0.4 V
* =============================================================================
.param vin=0.4
.include $ROOT/benches/modulator.inc
.end
