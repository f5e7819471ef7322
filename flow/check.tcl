read_db $::env(STA_ODB)
foreach file $::env(STA_LIBERTY) {
  read_liberty $file
}

puts "== antennas"
check_antennas

puts "== design"
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE_SPACER" } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
set die [$block getDieArea]
puts "cells $cells"
puts "registers [llength [all_registers]]"
puts [format "cell_area_um2 %.1f" $area]
puts [format "die_um %.2f %.2f" \
  [expr { double([$die dx]) / $dbu }] [expr { double([$die dy]) / $dbu }]]

puts "== end"
