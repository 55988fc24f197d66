current_design qct_sinc3

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The modulator's retiming flip-flop launches the bit on the falling edge at
# the clock pin, ahead of this block's tree, so the port budgets count from
# the clock at the port.
set_input_delay -clock clk -clock_fall -max [expr {0.10 * $clk_period}] [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min [expr {0.02 * $clk_period}] [get_ports bit_in]

# reset and ratio come from registers on the rising edge
set_input_delay -clock clk -max [expr {0.40 * $clk_period}] [get_ports {rst_n ratio[*]}]
set_input_delay -clock clk -min [expr {0.02 * $clk_period}] [get_ports {rst_n ratio[*]}]

set_output_delay -clock clk -max [expr {0.40 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
