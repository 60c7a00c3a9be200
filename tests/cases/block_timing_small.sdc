current_design block_timing_small
create_clock -name vclk -period 10.0000
set_input_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {a}]
set_input_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {b}]
set_input_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {c}]
set_output_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {y}]
set_load -pin_load 0.0100 [get_ports {y}]
set_driving_cell -lib_cell corvane_buf_8 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {a}]
set_driving_cell -lib_cell corvane_buf_8 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {b}]
set_driving_cell -lib_cell corvane_buf_8 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {c}]
