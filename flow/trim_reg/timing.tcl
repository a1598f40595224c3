# ----------------------------------------------------------------------------
# timing.tcl    Slack of the routed trim register at one corner
# ----------------------------------------------------------------------------

set results $::env(TRIM_REG_RESULTS)

read_db      $results/6_final.odb
read_liberty $::env(TRIM_REG_LIB)
set ::clock_tree_built 1
read_sdc     $::env(TRIM_REG_SDC)
read_spef    $results/6_final.spef

# ---- constraints as read ----------------------------------------------------

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
  -no_input_delay -loops -generated_clocks

# ---- paths ------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3

# ---- worst slack ------------------------------------------------------------

puts "corner $::env(TRIM_REG_CORNER)"
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
