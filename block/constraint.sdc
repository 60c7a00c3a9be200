# Central block against a virtual clock
set clk_period 10.0
set budget 2.0

create_clock -name vclk -period $clk_period

set inputs [all_inputs]
set outputs [all_outputs]
set_input_delay $budget -clock vclk $inputs
set_output_delay $budget -clock vclk $outputs
set_driving_cell -lib_cell corvane_buf_8 -pin X $inputs
set_load 0.010 $outputs
