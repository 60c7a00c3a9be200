# Keep every instantiated cell
# The supply pins are connected first, because a touched instance skips the later global connection.
source $::env(PLATFORM_DIR)/global_connect.tcl
set touched [get_cells *]
set_dont_touch $touched
puts "pre_floorplan: set_dont_touch on [llength $touched] instances"
