# Calibration logic constraints
current_design sadrctrim_cal

# Modulator clock, 2.56 MHz
set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator's latch moves the bit between a few ns and 30 ns after the sampling edge.
# The maximum adds 10 ns for the clock generator's delay ahead of that edge.
set_input_delay -clock clk -max 40.0 [get_ports bit_in]
set_input_delay -clock clk -min 2.0 [get_ports bit_in]

# Reset and trim controls from registers on the same clock
set controls [get_ports {rst_n code_force code_set[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $controls
set_input_delay -clock clk -min 0.0 $controls

# Code and mode to the array switches and the chip
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
