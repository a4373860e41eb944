#==============================================================================
# corner_report.tcl  worst paths of the routed sequencer at each corner
#==============================================================================

# Sourced at the end of the final report, on the extracted parasitics and
# the SDC with its derates. One path of each group for each delay, so that
# recovery and removal stand beside setup and hold.
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -corner $corner -digits 4 \
      -format full_clock_expanded >> $paths
  }
}
