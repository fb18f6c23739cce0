# The block is combinational, so its ports are timed against a virtual clock.
current_design cellmix

set clk_name vclk
set clk_period 2.0
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period

set_input_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_inputs]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
