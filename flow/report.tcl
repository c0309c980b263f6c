# Routed logic at one library corner
# The flow bench runs this in a fresh openroad session for each corner, so
# that no corner's clock latency leaks into another's.

# Load the routed block at one corner
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
puts "flow: corner $::env(CORNER_NAME)"

if {$::env(CORNER_NAME) == "typical"} {
  # Estimate power in lock
  # In lock the divider output runs at the reference rate, so both clocks
  # are set to 250 MHz here, with the tool's default switching activity.
  create_clock -name ref_clk -period 4000 [get_ports ref_clk]
  create_clock -name div_clk -period 4000 [get_ports div_clk]
  set_propagated_clock [all_clocks]
  report_power
  report_design_area
} else {
  # Check antennas on the final block
  if {$::env(CORNER_NAME) == "slow"} {
    check_antennas
  }

  # Report the constraints' gaps and the worst paths
  check_setup -verbose
  report_checks -path_delay max -format full_clock_expanded -digits 2
  report_checks -path_delay min -format full_clock_expanded -digits 2
  report_worst_slack -max -digits 3
  report_worst_slack -min -digits 3
}
