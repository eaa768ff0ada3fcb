* demo macro bench
.include $ROOT/spice/core.spice
.model logic_model d_cosim simulation="$ROOT/build/cosim/logic.so"

vsupply vdd 0 1.8
xcore a b vdd 0 demo_core
alogic [a] [b] logic_model
* xcomment a b vdd 0 t8_cell

.control
* xcontrol a b vdd 0 t8_cell
.endc
.end
