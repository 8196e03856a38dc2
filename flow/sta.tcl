# Routed timing at one Liberty corner, with the flow's parasitics

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# The derate is set here too, so the figures never rest on what the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner: $::env(STA_CORNER)"
puts "liberty: [file tail $::env(STA_LIBERTY)]"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
