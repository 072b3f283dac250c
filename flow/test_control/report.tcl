# ------------------------------------------------------------------------------
# report.tcl : slack and rule checks of the routed test_control
# ------------------------------------------------------------------------------

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Worst slack at each corner
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
    if {[llength $ends] == 0} {
      error "no $check path at corner $corner"
    }
    puts "flow_report slack $corner $check [sta::format_time [[lindex $ends 0] slack] 4]"
  }
}

# Slew, capacitance and fanout limits, all corners
# The violation counters crash unless a check report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "flow_report rule max_slew [sta::max_slew_violation_count]"
puts "flow_report rule max_capacitance [sta::max_capacitance_violation_count]"
puts "flow_report rule max_fanout [sta::max_fanout_violation_count]"

# Antennas
puts "flow_report rule antenna [check_antennas]"
