# FAITE logic routed timing

# Load both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(FAITE_RESULTS)/6_final.odb
read_sdc $::env(FAITE_SDC)
read_spef $::env(FAITE_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Check the constraints
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# Give the worst slack over both corners
foreach corner {slow fast} {
  puts "figure setup_slack_ns $corner [sta::worst_slack -corner $corner -max]"
  puts "figure hold_slack_ns $corner [sta::worst_slack -corner $corner -min]"
}

# Give the cell count and area
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "figure cells $cells"
puts "figure cell_area_um2 [expr {$area / $micron / $micron}]"
puts "figure core_width_um [expr {[$core dx] / double($micron)}]"
puts "figure core_height_um [expr {[$core dy] / double($micron)}]"
