# baglin_cal constraints: 20 MHz clock, port budgets, 5 % derate
current_design baglin_cal

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
# jitter and the tree's margin: 0.2 ns against setup, 0.05 ns against hold
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# after the tree is built (post-CTS script, routing, sign-off) the clock is propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# on-chip variation: 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the clock, the comparator and the reset come from the analog top level through kit cells
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# each output drives one standard-cell input and a short wire in the analog top level
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# cmp: the StrongARM's SR latch changes within 10 ns of strobe's rising edge and holds at least
# 1 ns past the edge that samples it (strobe falls there and the latch keeps its state)
set_input_delay -clock clk -max 10.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# rst_n is asynchronous: it only clears the reset synchroniser, whose second stage releases the
# rest; its release is bounded in delay, with no hold (removal) check
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs are levels for the analog blocks, sampled a clock later: 10 ns budget, no hold margin asked
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
