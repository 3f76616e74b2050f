source [file join [file dirname [info script]] common.tcl]

scrl_read_design
read_verilog $block_dir/synth.v
link_design $top
source $block_dir/rows.tcl

# CORE SIZE
# One row per level, as wide as the fullest level at the set utilisation, plus its taps
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
set fullest 0.0
for {set k 1} {$k <= $bennett_levels} {incr k} {
  set width 0.0
  foreach name $bennett_level($k) {
    set width [expr {$width + [[[[ord::get_db_block] findInst $name] getMaster] getWidth] / double($dbu)}]
  }
  set fullest [expr {max($fullest, $width)}]
}
set tap_width [expr {[[[ord::get_db] findMaster $scrl_tap_cell] getWidth] / double($dbu)}]
set core_width [expr {$fullest / $::env(UTILISATION)}]
set core_width [expr {$core_width + $tap_width * (2 + ceil($core_width / $scrl_tap_pitch))}]
# A narrow block still needs room for a met4 strap of each bias net.
set straps [expr {$::env(STRAP_START) + $scrl_met4_pitch + $::env(STRAP_PITCH) / 2 + $::env(STRAP_WIDTH)}]
set core_width [expr {max($core_width, $straps)}]
set core_width [expr {ceil($core_width / $scrl_site_width) * $scrl_site_width}]

# FLOORPLAN
# The core sits a whole number of rows above the die origin and a whole number of sites in from its side.
set margin_x [expr {$::env(MARGIN_SITES) * $scrl_site_width}]
set margin_y $scrl_row_height
set core_height [expr {$bennett_levels * $scrl_row_height}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
initialize_floorplan -site $scrl_site \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
if {[llength [scrl_rows]] != $bennett_levels} {
  error "scrl: the floorplan has [llength [scrl_rows]] rows for $bennett_levels levels"
}
scrl_make_tracks

# TAPS
# The tap cell also ends every row, so that the clock tracks run from end to end.
tapcell -distance [expr {$scrl_tap_pitch / 2}] -tapcell_master $scrl_tap_cell -endcap_master $scrl_tap_cell

# CLOCK PINS
# Each row's clock pair is a pair of special nets that abutment joins along the row, fed from the left
# edge of the die on the clock tracks' own layer.
set block [ord::get_db_block]
set layer [[ord::get_db_tech] findLayer $scrl_clock_layer]
set die_left [[$block getDieArea] xMin]
set index 0
foreach row [scrl_rows] {
  incr index
  set bbox [$row getBBox]
  set first ""
  foreach inst [$block getInsts] {
    if {[lindex [$inst getLocation] 0] == [$bbox xMin] && [lindex [$inst getLocation] 1] == [$bbox yMin]} {
      set first $inst
    }
  }
  if {$first eq ""} {
    error "scrl: row $index has no end cap at its left end"
  }
  foreach {pin type} {PC_P POWER PC_N GROUND} {
    set net [odb::dbNet_create $block ${pin}_$index]
    $net setSpecial
    $net setSigType $type
    set track [[$first findITerm $pin] getBBox]
    set wire [odb::dbSWire_create $net ROUTED]
    odb::dbSBox_create $wire $layer $die_left [$track yMin] [expr {[$bbox xMin] + [scrl_um $scrl_site_width]}] [$track yMax] STRIPE
    set term [odb::dbBTerm_create $net ${pin}_$index]
    $term setIoType INOUT
    $term setSigType $type
    set pin_shape [odb::dbBPin_create $term]
    odb::dbBox_create $pin_shape $layer $die_left [$track yMin] [$bbox xMin] [$track yMax]
    $pin_shape setPlacementStatus FIRM
  }
}

# SIGNAL PINS
# Signals leave on met3 and met4 only, because the clock tracks cut met2 in every row.
place_pins -hor_layers met3 -ver_layers met4 -exclude left:*

write_db $block_dir/2_floorplan.odb
