# Routed timing at the slow and fast corners

read_db $::env(RESULTS_DIR)/6_final.odb

# libraries and parasitics of both corners
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]

# Derate late paths up and early paths down, on clock and data alike.
set late 1.05
set early 0.95
set_timing_derate -late $late
set_timing_derate -early $early

# worst slack of each check at each corner
set report $::env(REPORTS_DIR)/timing_corners.rpt
set out [open $report w]
puts $out "derate late $late early $early"
close $out
check_setup -verbose >> $report
foreach corner {slow fast} {
  foreach {check path_delay} {setup max hold min} {
    set out [open $report a]
    puts $out "== $corner $check"
    close $out
    report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}

# worst paths, for reading
set paths $::env(REPORTS_DIR)/timing_paths.rpt
report_checks -path_delay max -scenes slow -fields {slew cap fanout} > $paths
report_checks -path_delay min -scenes fast -fields {slew cap fanout} >> $paths
puts "timing.tcl: wrote $report and $paths"
