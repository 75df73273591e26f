current_design mbasp_trim_search

# the tester clock is 50 MHz. A sync level lasts one macro period, 60 ns or more over the trim
# range and corners, so the synchroniser samples each level at least three times.
set clk_period 20.0
create_clock -name tester_clock -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks tester_clock]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks tester_clock]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n start sync target[*]}]
set_load 0.01 [get_ports {trim[*] done busy}]

# the tester's own ports, a fifth of the period each side
set_input_delay [expr {0.2 * $clk_period}] -clock tester_clock [get_ports {start target[*]}]
set_output_delay [expr {0.2 * $clk_period}] -clock tester_clock [get_ports {trim[*] done busy}]

# sync comes from the macro and rst_n from the tester without a clock. Each enters a two-flop
# synchroniser and keeps a bound of one period with no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {sync rst_n}]
set_false_path -hold -from [get_ports {sync rst_n}]
