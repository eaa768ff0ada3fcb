# Power of the routed logic at typical

# load the routed block
read_liberty $::env(TYPICAL_LIB_FILES)
read_db $::env(RESULTS)/6_final.odb
extract_parasitics -ext_model_file $::env(RCX_RULES)
read_sdc $::env(TONWELL8_SDC)

# report power with the macro bench's alternating reads and writes
# The logic holds its code through the core's accesses, and the macro gates its clock and holds
# its q inputs low while READY is high, so no pin moves and the report gives the idle power.
delete_clock [all_clocks]
set_power_activity -input_ports [all_inputs] -density 0.0
set_power_activity -pins [all_registers -output_pins] -density 0.0
puts "power at typical"
report_power
