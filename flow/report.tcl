# ============================================================================
# report.tcl : route violations and slack of the routed logic
# ============================================================================

proc fail { message } {
  puts stderr "error: $message"
  exit 1
}

proc read_text { path } {
  if { ![file readable $path] } {
    fail "$path is missing"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

set results $::env(RESULTS_DIR)
set figures $::env(FLOW_FIGURES)
file delete -force $figures

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------
# The count is read twice, from the router's metrics and from the last
# iteration in its log, and the DRC report must agree with it.

set metrics [read_text $::env(LOG_DIR)/5_2_route.json]
if { ![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> violations] } {
  fail "no violation count in the router's metrics"
}

set counts [regexp -all -inline {Number of violations = (\d+)\.} \
  [read_text $::env(LOG_DIR)/5_2_route.log]]
if { [llength $counts] == 0 } {
  fail "no violation count in the router's log"
}
if { [lindex $counts end] != $violations } {
  fail "router's log gives [lindex $counts end] violations, its metrics $violations"
}

set drc_report [read_text $::env(REPORTS_DIR)/5_route_drc.rpt]
if { ($violations == 0) != ([string trim $drc_report] eq "") } {
  fail "DRC report disagrees with the count of $violations violations"
}

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------

set corners {slow fast}
define_corners {*}$corners
foreach corner $corners {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/5_route.odb

# Antenna violations count with the router's, because the router's own
# antenna repair is off.
set antennas [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]
if { ![string is integer -strict $antennas] } {
  fail "no antenna count"
}
incr violations $antennas

# Each corner gets its own extraction: maximum RC at slow, minimum at fast.
define_process_corner -ext_model_index 0 X
foreach corner $corners {
  extract_parasitics -ext_model_file $::env([string toupper $corner]_RCX_RULES)
  write_spef $results/6_$corner.spef
}
foreach corner $corners {
  read_spef -corner $corner $results/6_$corner.spef
}

# The SDC takes its port budgets from the routed tree. The parasitics are read
# again after it, because a port load set after them is not timed until then.
set ::clock_tree_built 1
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner $corners {
  read_spef -corner $corner $results/6_$corner.spef
}

# The figure's own derate, whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
# Any unclocked register, unconstrained endpoint or loop voids the slack.

set setup_report $::env(REPORTS_DIR)/6_check_setup.rpt
check_setup -verbose > $setup_report
if { [string trim [read_text $setup_report]] ne "" } {
  puts [read_text $setup_report]
  fail "check_setup found faults in the constraints"
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

set worst ""
foreach corner $corners {
  set setup [sta::worst_slack -max -corner $corner]
  set hold  [sta::worst_slack -min -corner $corner]
  foreach slack [list $setup $hold] {
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      fail "no slack at the $corner corner"
    }
    if { $worst eq "" || $slack < $worst } {
      set worst $slack
    }
  }
  puts [format "%-5s setup %7.3f ns, hold %7.3f ns" $corner $setup $hold]
}

set timing_report $::env(REPORTS_DIR)/6_timing.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew capacitance fanout} -digits 3 > $timing_report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew capacitance fanout} -digits 3 >> $timing_report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $timing_report

# ----------------------------------------------------------------------------
# Electrical violations
# ----------------------------------------------------------------------------
# Slew, capacitance and fanout beyond Liberty's or the SDC's limits count as
# route violations. Each count covers both corners.

foreach {kind count} [list \
    slew        [sta::max_slew_violation_count] \
    capacitance [sta::max_capacitance_violation_count] \
    fanout      [sta::max_fanout_violation_count]] {
  if { ![string is integer -strict $count] } {
    fail "no $kind violation count"
  }
  puts "$kind violations: $count"
  incr violations $count
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set channel [open $figures w]
puts $channel "route_violations = $violations"
puts $channel [format "worst_slack_ns = %.3f" $worst]
close $channel
