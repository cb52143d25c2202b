set corner $::env(TIMING_CORNER)
set report $::env(REPORTS_DIR)/timing_$corner.rpt

# DESIGN
# One corner a session, because the kit's slow and fast Liberty differ in some arcs and a shared
# session mixes them. The kit's own lists are read rather than the flow's SLOW_LIB_FILES and
# FAST_LIB_FILES, so that a slip in the flow's corners shows here instead of being timed with it.
set kit_libraries {slow WC_NLDM_LIB_FILES fast BC_NLDM_LIB_FILES}
foreach library $::env([dict get $kit_libraries $corner]) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [get_clocks clock]

set channel [open $report w]
puts $channel "corner $corner"
close $channel

# SLACK WITH DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95
report_worst_slack -max -digits 2 >> $report
report_worst_slack -min -digits 2 >> $report
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_checks -path_delay max -group_path_count 2000 -format end > $::env(REPORTS_DIR)/setup_ends_$corner.rpt

# STREAM CLOCK TO OUTPUT
# Every stream is put on the logic's own edge with no external delay, so that the reported
# arrival is the time from the clock port to the stream port, without derate.
unset_timing_derate
set_output_delay 0 -clock clock [get_ports streams*]
set channel [open $report a]
puts $channel "stream arrival max"
close $channel
report_checks -path_delay max -to [get_ports streams*] -group_path_count 8 -format end >> $report
set channel [open $report a]
puts $channel "stream arrival min"
close $channel
report_checks -path_delay min -to [get_ports streams*] -group_path_count 8 -format end >> $report
