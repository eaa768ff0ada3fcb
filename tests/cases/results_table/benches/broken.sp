* demo bench whose included level is missing
.include $ROOT/spice/missing.spice
xcore a b vdd 0 demo_core
.end
