# =============================================================================
# chord_decimator.sdc                       decimator clock and port timing
# =============================================================================
set period 156.25

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# DOUT moves a few ns after the falling edge of CLK.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports dout]
set_input_delay -clock clk -clock_fall -min 0.0  [get_ports dout]

# RST moves 3 ns before a rising edge of CLK and nowhere else in the cycle.
set_input_delay -clock clk -max [expr {$period - 3.0}] [get_ports rst]
set_input_delay -clock clk -min [expr {$period / 2.0}] [get_ports rst]

set_output_delay -clock clk -max 30.0 [get_ports {word[*] valid}]
set_output_delay -clock clk -min 0.0  [get_ports {word[*] valid}]
