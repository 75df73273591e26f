read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
# the flow extracts one set of parasitics, and both corners read it
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(TRIM_SEARCH_SDC)

foreach corner {slow fast} {
  puts "setup_slack $corner [sta::worst_slack -max -corner $corner]"
  puts "hold_slack $corner [sta::worst_slack -min -corner $corner]"
}

puts "antenna_nets all [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.rpt]"

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
    puts "unrouted net [$net getName]"
  }
}
puts "unrouted_nets all $unrouted"

drt::check_drc -output_file $::env(REPORTS_DIR)/final_route_drc.rpt
