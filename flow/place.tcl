source [file join [file dirname [info script]] common.tcl]

scrl_read_design
read_db $block_dir/2_floorplan.odb
source $block_dir/rows.tcl
set block [ord::get_db_block]

# INVERTER, FILL, INVERTER
# Two inverters of one level are fixed one site apart, so the block holds a one-site fill between
# logic cells. That is the row where a fill without the hvntm band would break its spacing.
proc scrl_place_inv_fill_inv {} {
  global bennett_inv_fill_inv bennett_level block scrl_site_width
  set first [$block findInst [lindex $bennett_inv_fill_inv 0]]
  set second [$block findInst [lindex $bennett_inv_fill_inv 1]]
  set level 0
  foreach k [array names bennett_level] {
    if {[lsearch -exact $bennett_level($k) [$first getName]] >= 0 && [lsearch -exact $bennett_level($k) [$second getName]] >= 0} {
      set level $k
    }
  }
  if {$level == 0} {
    error "scrl: [$first getName] and [$second getName] are not on one level"
  }
  set row [lindex [scrl_rows] [expr {$level - 1}]]
  set bbox [$row getBBox]
  set site [scrl_um $scrl_site_width]
  set span [expr {[[$first getMaster] getWidth] + $site + [[$second getMaster] getWidth]}]
  set taken {}
  foreach inst [$block getInsts] {
    if {[$inst isPlaced] && [lindex [$inst getLocation] 1] == [$bbox yMin]} {
      lappend taken [list [lindex [$inst getLocation] 0] [expr {[lindex [$inst getLocation] 0] + [[$inst getMaster] getWidth]}]]
    }
  }
  set x [$bbox xMin]
  foreach interval [lsort -integer -index 0 $taken] {
    if {[lindex $interval 0] >= $x + $span} {
      break
    }
    set x [expr {max($x, [lindex $interval 1])}]
  }
  if {$x + $span > [$bbox xMax]} {
    error "scrl: no room for the inverter, fill, inverter row"
  }
  $first setOrient [$row getOrient]
  $first setLocation $x [$bbox yMin]
  $first setPlacementStatus FIRM
  $second setOrient [$row getOrient]
  $second setLocation [expr {$x + [[$first getMaster] getWidth] + $site}] [$bbox yMin]
  $second setPlacementStatus FIRM
}

if {[scrl_inv_fill_inv_placed]} {
  scrl_place_inv_fill_inv
} elseif {[llength $bennett_inv_fill_inv] == 2} {
  puts "scrl: INV_FILL_INV is 0, so the inverter, fill, inverter row is left out of $top"
} else {
  puts "scrl: no level of $top holds two scrl_inv_1, so the inverter, fill, inverter row is left out"
}

# PLACEMENT
# Each level's gates are spread along its row in the row tool's order. Legalisation keeps them in
# their regions, and the detailed placer then swaps neighbours to shorten the wires.
set site [scrl_um $scrl_site_width]
bennett_constrain [scrl_rows]
set index 0
foreach row [scrl_rows] {
  incr index
  set bbox [$row getBBox]
  set names $bennett_level($index)
  set step [expr {([$bbox xMax] - [$bbox xMin]) / double([llength $names])}]
  set slot 0
  foreach name $names {
    set inst [$block findInst $name]
    if {[$inst getPlacementStatus] ne "FIRM"} {
      set centre [expr {[$bbox xMin] + ($slot + 0.5) * $step}]
      set x [expr {round(($centre - [[$inst getMaster] getWidth] / 2.0 - [$bbox xMin]) / $site) * $site + [$bbox xMin]}]
      $inst setOrient [$row getOrient]
      $inst setLocation $x [$bbox yMin]
      $inst setPlacementStatus PLACED
    }
    incr slot
  }
}
detailed_placement
improve_placement
check_placement -verbose

# SIGNAL PINS
# Placed again beside the cells that use them
place_pins -hor_layers met3 -ver_layers met4 -exclude left:*

write_db $block_dir/3_place.odb
write_def $block_dir/3_place.def
