# ============================================================================
# timing.tcl  Routed controller timed at one corner
# ============================================================================

set corner $::env(CRUVET_CORNER)

read_db $::env(CRUVET_ODB)
foreach library $::env(CRUVET_LIBS) {
  read_liberty $library
}
read_spef $::env(CRUVET_SPEF)

set ::clock_tree_built 1
source $::env(CRUVET_SDC)

# The loads set in the SDC are timed correctly only once the SPEF is read
# after them.
read_spef $::env(CRUVET_SPEF)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ----------------------------------------------------------------------------
# Worst slacks
# ----------------------------------------------------------------------------
foreach {check side} {setup max hold min} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1e10} {
    error "no constrained $check path at $corner"
  }
  puts [format "slack %s_%s_ns = %.4f" $check $corner [sta::time_sta_ui $slack]]
}
