# Routed lna_test_ctrl at both corners, with the committed SDC and the flow's own extraction

foreach name {LOGIC_ODB LOGIC_SPEF LOGIC_SDC SLOW_LIB_FILES FAST_LIB_FILES LOGIC_TIMING_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "logic_timing: $name is not set"
    exit 1
  }
}

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}
read_db $::env(LOGIC_ODB)
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LOGIC_SPEF)

# unconstrained endpoints or clockless registers void the figures
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if { $problems ne "" } {
  puts stderr "logic_timing: check_setup found\n$problems"
  exit 1
}

set report [open $::env(LOGIC_TIMING_REPORT) w]
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    # seconds from the timer, ns in the report
    set slack [sta::worst_slack_scene $scene $min_max]
    puts $report [format "worst %s slack %s = %.4f ns" $check $corner [expr { $slack * 1e9 }]]
  }
}
close $report

foreach corner {slow fast} {
  report_checks -path_delay min_max -scenes $corner -fields {slew cap} -digits 3
}
