# ROUTED DESIGN AT ONE CORNER
set results $::env(STIMCAL_RESULTS)
set report $::env(STIMCAL_REPORT)

foreach liberty $::env(STIMCAL_LIBERTY) {
  read_liberty $liberty
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# The derate is set again here, so that the figures never rest on what the flow's SDC kept
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set out [open $report w]
puts $out "corner $::env(STIMCAL_CORNER)"
foreach liberty $::env(STIMCAL_LIBERTY) {
  puts $out "liberty [file tail $liberty]"
}
puts $out "derate early 0.95 late 1.05"
close $out

# TIMING
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report

# POWER
report_power -digits 4 >> $report
