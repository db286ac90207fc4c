# ============================================================================
# sta.tcl                      sign-off timing of the routed sequencer
# ============================================================================

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# LIBERTY holds one corner. Each corner gets a session of its own, so that no
# clock latency of one corner is timed against data of the other.

foreach name {LIBERTY ODB SDC SPEF REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

read_liberty $::env(LIBERTY)
read_db      $::env(ODB)
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]

# Set again here so that the figures carry the 5% derate whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# The flow writes one SPEF, extracted by OpenRCX at nominal RC, and both
# corners read it, so the figures carry no RC corner.
read_spef $::env(SPEF)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

set report $::env(REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $report
check_setup -verbose >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------
# A design with no constrained path would give an infinite slack.

foreach {name side} {worst_setup -max worst_hold -min} {
  set slack [worst_slack $side]
  if {abs($slack) > 1e6} {
    error "no constrained path for $name"
  }
  puts [format "%s %.4f" $name $slack]
}
