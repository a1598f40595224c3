# ----------------------------------------------------------------------------
# check.tcl    Routing checks of the final trim register database
# ----------------------------------------------------------------------------

set results $::env(TRIM_REG_RESULTS)
set reports $::env(TRIM_REG_REPORTS)

read_db $results/6_final.odb

# ---- antenna ----------------------------------------------------------------

set antenna [check_antennas -report_file $reports/final_antennas.log]
puts "antenna_nets = $antenna"

# ---- unrouted nets ----------------------------------------------------------

# Signal and clock nets with two or more pins must carry a routed wire.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [lsearch {POWER GROUND} [$net getSigType]] >= 0} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"

# ---- design rules of the routing ----------------------------------------------

drt::check_drc -output_file $reports/final_drc.rpt
puts "check complete"
