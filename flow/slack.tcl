# LIBERTY
define_corners slow fast
foreach file $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $file
}
foreach file $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $file
}

# DESIGN
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "corner_slack $corner $check"
    report_checks -path_delay $delay -scenes $corner -format slack_only
  }
}
