# ----------------------------------------------------------------------------
# disc_ctrl.sdc - 40 MHz clock, port budgets and derate
# ----------------------------------------------------------------------------
set clk_period 25.0
set io_budget  5.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# Inputs and outputs
set_input_delay  $io_budget -clock clk [all_inputs -no_clocks]
set_output_delay $io_budget -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
