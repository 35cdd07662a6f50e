# Routed timing at the Liberty corners

# Load one scene for each Liberty corner
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib_file $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib_file
  }
}

# Load the routed design and its parasitics
# The flow extracts one nominal SPEF, which is used at both corners.
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report the worst paths
check_setup -verbose
foreach corner {slow fast} {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst of setup and hold at each corner
# An unconstrained design gives an infinite slack, which must not pass as a figure.
foreach corner {slow fast} {
  set setup [sta::worst_slack -max -scene $corner]
  set hold [sta::worst_slack -min -scene $corner]
  if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    puts "no constrained path at the $corner corner (setup $setup, hold $hold)"
    exit 1
  }
  puts [format "setup_%s_ns %.4f hold_%s_ns %.4f" $corner $setup $corner $hold]
  puts [format "FIGURE slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
}
