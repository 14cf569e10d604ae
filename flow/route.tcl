# route.tcl -- the routed SAR's violations and size, on the flow's final database.
# openroad -no_init -exit flow/route.tcl, with env FLOW_RESULTS and FLOW_OUT (a folder for reports).
# Violations: the detailed router's DRC engine run afresh on the final layout (after fill) and
# OpenROAD's antenna check; route_violations is their sum.
set res $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)
read_db $res/6_final.odb
set block [ord::get_db_block]
drt::check_drc -output_file $out/drc.rpt
set drc 0
foreach category [$block getMarkerCategories] {
  incr drc [$category getMarkerCount]
}
set antenna [check_antennas -report_file $out/antenna.rpt]
if {![string is integer -strict $antenna]} {
  puts stderr "route.tcl: check_antennas returned '$antenna'"
  exit 1
}
# size: cells with a function (fill cells aside), their area, the die
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[string match sg13g2_fill_* [$master getName]]} { continue }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set die_w [expr {double([$die dx]) / $dbu}]
set die_h [expr {double([$die dy]) / $dbu}]
puts "drc_markers = $drc"
puts "antenna_violations = $antenna"
puts "route_violations = [expr {$drc + $antenna}]"
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" [expr {$area / double($dbu) / $dbu}]]
puts [format "die_w_um = %.2f" $die_w]
puts [format "die_h_um = %.2f" $die_h]
