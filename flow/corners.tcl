# ============================================================================
# corners.tcl : worst setup and hold paths at each corner
# ============================================================================
# The stock reports give the worst slack over all corners together, so the
# final report step also writes one setup and one hold report per corner.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap} -digits 4 > $::env(REPORTS_DIR)/6_${check}_${corner}.rpt
  }
}
