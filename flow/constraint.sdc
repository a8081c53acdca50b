# Budrail controller constraints
current_design budrail_ctrl

# CLK runs at 0.8 to 1.2 MHz. We time it at 600 ns (1.67 MHz), 40% above the top of that range.
set clk_period 600.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -max [expr {$clk_period * $io_fraction}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Every input is asynchronous to CLK. EN and POR_N clear the registers, and VOUT_OK and TRIM
# enter through two-flop synchronisers, so their hold and removal checks are dropped. Setup and
# recovery stay timed against the input delay above, which keeps a bound on those paths.
set_false_path -hold -from $inputs
