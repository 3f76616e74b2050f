source [file join [file dirname [info script]] common.tcl]

scrl_read_design
read_db $block_dir/3_place.odb
set block [ord::get_db_block]

# FILL
filler_placement $::env(FILL_CELLS)
check_placement

# The fixed inverter pair must now hold exactly one fill between them.
source $block_dir/rows.tcl
if {[scrl_inv_fill_inv_placed]} {
  set first [$block findInst [lindex $bennett_inv_fill_inv 0]]
  set second [$block findInst [lindex $bennett_inv_fill_inv 1]]
  set gap_x [expr {[lindex [$first getLocation] 0] + [[$first getMaster] getWidth]}]
  set between {}
  foreach inst [$block getInsts] {
    set x [lindex [$inst getLocation] 0]
    if {[lindex [$inst getLocation] 1] == [lindex [$first getLocation] 1] && $x >= $gap_x && $x < [lindex [$second getLocation] 0]} {
      lappend between [[$inst getMaster] getName]
    }
  }
  if {$between ne [list $::env(FILL_CELLS)]} {
    error "scrl: between [$first getName] and [$second getName] lie {$between}, not one $::env(FILL_CELLS)"
  }
  puts "scrl: [$first getName], $between, [$second getName] abut in one row"
}

# CLOCK PAIRS
# Every cell, fill and tap of row k takes PC_P_k and PC_N_k.
set numbers [scrl_row_numbers]
foreach inst [$block getInsts] {
  set index [scrl_row_of $inst $numbers]
  foreach pin {PC_P PC_N} {
    set term [$inst findITerm $pin]
    if {$term eq "NULL"} {
      error "scrl: [$inst getName] ([[$inst getMaster] getName]) has no $pin pin"
    }
    $term connect [$block findNet ${pin}_$index]
    $term setSpecial
  }
}

# WELL BIAS
add_global_connection -net VNW -pin_pattern {^VNW$} -power
add_global_connection -net VSUB -pin_pattern {^VSUB$} -ground
global_connect
set_voltage_domain -name CORE -power VNW -ground VSUB
define_pdn_grid -name bias -voltage_domains CORE -pins met4
add_pdn_stripe -grid bias -layer $scrl_rail_layer -width $scrl_rail_width -followpins
# The straps are centred on met4 tracks, so every met4 shape of the block keeps the template's pitch.
set core_left [expr {[[$block getCoreArea] xMin] / double([$block getDbUnitsPerMicron])}]
set first_track [expr {$scrl_met4_offset + ceil(($core_left + $::env(STRAP_START) - $scrl_met4_offset) / $scrl_met4_pitch) * $scrl_met4_pitch}]
# pdngen measures the offset to a strap's centre, and the second net's straps lie half a pitch on.
set strap_offset [expr {$first_track - $core_left}]
set strap_pitch [expr {round($::env(STRAP_PITCH) / (2 * $scrl_met4_pitch)) * 2 * $scrl_met4_pitch}]
add_pdn_stripe -grid bias -layer met4 -width $::env(STRAP_WIDTH) -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid bias -layers [list $scrl_rail_layer met4]
pdngen

write_db $block_dir/4_power.odb
