# Worst paths at each corner

# Write setup and hold paths of each corner apart, because the stock final report shows only the
# worst corner of each.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report $::env(REPORTS_DIR)/6_finish_${corner}_${check}.rpt
    report_checks -path_delay $delay -scenes $corner -digits 3 \
      -fields {slew cap input net fanout} -format full_clock_expanded > $report
  }
}
