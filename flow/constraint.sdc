# tonwell8_cal constraints

current_design tonwell8_cal

# clock
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n recal q[*]}]
set_load 0.010 [all_outputs]
set_max_transition 1.5 [current_design]

# derates, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# port budgets
# Q is valid at most 8 ns after the edge that took the read. RECAL leaves a core flip-flop, and
# the outputs pass the macro's request muxes before its input flops.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 8.0 [get_ports {q[*]}]
set_input_delay {*}$outside -min 0.2 [get_ports {q[*]}]
set_input_delay {*}$outside -max 4.0 [get_ports recal]
set_input_delay {*}$outside -min 0.2 [get_ports recal]
set_output_delay {*}$outside -max 6.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RST_N is asynchronous: its release keeps a bound, and it has no hold check.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
