# Central block timing at one corner

# Read the corner's Liberty and the routed block
read_liberty $::env(BLOCK_LIBERTY)
read_verilog $::env(BLOCK_VERILOG)
link_design $::env(BLOCK_TOP)
read_sdc $::env(BLOCK_SDC)
read_spef $::env(BLOCK_SPEF)

# Check parasitics and constraints
report_parasitic_annotation -report_unannotated
check_setup -verbose

# Report units and the worst setup slack
report_units
report_worst_slack -max -digits 6

# Report each clock's minimum period
# sta::find_clk_min_period is the command behind report_clock_min_period, called here for its full
# precision (in seconds). The 1 includes port-to-port paths, the only paths of this block.
foreach clock [all_clocks] {
  puts "block clock [get_name $clock] [get_property $clock period] [sta::find_clk_min_period $clock 1]"
}

# Write the worst setup path
report_checks -path_delay max -fields {slew cap input_pins} -digits 6 -no_line_splits > $::env(BLOCK_PATH_REPORT)
