# Gumtik routed timing

set results $::env(RESULTS_DIR)
set reports $::env(TIMING_DIR)

# Load the routed design at both library corners
read_db $results/6_final.odb
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# Annotate the extracted parasitics
if { ![file exists $results/6_final.spef] } {
  error "no extracted parasitics in $results/6_final.spef"
}
read_spef $results/6_final.spef
puts "parasitics: extracted by OpenRCX, 6_final.spef"

# Derate cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check the constraints
check_setup -verbose > $reports/check_setup.rpt

# Report the worst paths
report_checks -path_delay max -scenes slow -group_path_count 5 -format full_clock_expanded \
  > $reports/setup_slow.rpt
report_checks -path_delay min -scenes fast -group_path_count 5 -format full_clock_expanded \
  > $reports/hold_fast.rpt

# Print the worst slacks in ns
foreach {scene check} {slow max fast min fast max slow min} {
  set slack [sta::worst_slack_scene [sta::find_scene $scene] $check]
  puts [format "slack %s %s %.4f" $scene $check [expr {$slack * 1e9}]]
}

# Sum the area of the placed cells without fillers
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] } {
    continue
  }
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($units * $units)}]
}
puts [format "cell area %.1f" $area]
