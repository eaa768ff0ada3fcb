include = "signoff/demo.limits.toml"

[[cell]]
name = "t8_tile"
layout = "build/layout/t8_tile.gds"
schematic = "build/netlist/t8_tile.spice"

[[cell]]
name = "t8_colrd"
layout = ""
schematic = "build/netlist/t8_colrd.spice"

[[cell]]
name = "t8_ctrl"
schematic = "build/netlist/t8_ctrl.spice"

[[cell]]
name = "t8_cell"
schematic = "build/netlist/t8_cell.spice"

[[bench]]
name = "macro"
deck = "benches/macro.sp"

[[bench]]
name = "model"
command = "python3 -m measure.model"
cell = ["t8_ctrl", "t8_tile", "sky130_fd_sc_hd__buf_2"]

[[bench]]
name = "cal_tb"
command = "python3 benches/cal_tb.py"

[[bench]]
name = "broken"
deck = "benches/broken.sp"

[[spec]]
name = "access"
figure = "model.access_err_pct"
max = 15

[[spec]]
name = "logic_bench"
figure = "cal_tb.failures"
max = 0
