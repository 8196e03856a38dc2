# Constraints of umabias_sar at 4 MHz

set period 250.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# After the tree is built this file is read again, and the new clock must be propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5% derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n pd cmp_out}]

# 50 fF stands for the trim switches' gates and the wire to the analog blocks
set_load 0.05 [all_outputs]

# cmp_out comes from the comparator's SR latch, which only changes after a strobe that this
# logic raises on a clock edge. The earliest change is bounded by that register's clock to
# output delay and the latch's decision (1 ns), and a slow decision near the threshold may
# take up to half the period.
set_input_delay -clock clk -min 1.0 [get_ports cmp_out]
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports cmp_out]

# rst_n and pd are asserted asynchronously and released through the two-stage synchroniser, so
# they have no timed path. The synchronised reset inside is timed like any register.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports {rst_n pd}]

# The flop that records a release from power-down is clocked by pd's fall, so pd gets a clock of
# its own, asynchronous to clk. The flop moves while pd still holds the synchroniser clear, at
# least two clk edges before the search reads it.
create_clock -name pd -period $period [get_ports pd]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks pd]

# The outputs drive the core's trim switches, the replica enable and the comparator's strobe,
# none of which samples them on a clock, and done and cal_fail, which the tile reads long after
# they settle. Each is given half the period to arrive.
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -max [expr {0.5 * $period}] [all_outputs]
