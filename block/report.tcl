# Central block cells and floorplan
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]

# Count the placed cells by master
set counts {}
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
foreach master [lsort [dict keys $counts]] {
  puts [format "block: %-18s %5d" $master [dict get $counts $master]]
}

# Report the die, the core and the rows in um
set unit [expr {double([$block getDbUnitsPerMicron])}]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
  puts [format "block: %-4s %.3f %.3f %.3f %.3f um" $name [expr {[$box xMin] / $unit}] [expr {[$box yMin] / $unit}] \
    [expr {[$box xMax] / $unit}] [expr {[$box yMax] / $unit}]]
}
puts "block: [llength [$block getRows]] rows"
