# Sign-off timing of the routed logic

# load the routed block at both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS)/6_final.odb

# extract parasitics from the routed wires
extract_parasitics -ext_model_file $::env(RCX_RULES)
set ::clock_tree_built 1
read_sdc $::env(TONWELL8_SDC)
set_propagated_clock [all_clocks]

# report each corner and the worst of both
set setup {}
set hold {}
foreach corner {slow fast} {
  set corner_setup [worst_slack -corner $corner -max]
  set corner_hold [worst_slack -corner $corner -min]
  puts [format "corner %s: setup %.3f ns, hold %.3f ns" $corner $corner_setup $corner_hold]
  lappend setup $corner_setup
  lappend hold $corner_hold
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set antenna [check_antennas]
puts "antenna_violations = $antenna"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]

# count the logic cells, leaving out taps and fill
set logic_cells 0
foreach cell [get_cells *] {
  if {![regexp {__(tapvpwrvgnd|fill|decap)} [get_property $cell ref_name]]} { incr logic_cells }
}
puts "logic_cells = $logic_cells"
