set top $::env(TOP)
set block_dir $::env(BLOCK_DIR)
source $::env(TEMPLATE_TCL)

proc scrl_read_design {} {
  read_lef $::env(TECH_LEF)
  foreach lef $::env(CELL_LEFS) {
    read_lef $lef
  }
  read_liberty $::env(LIBERTY)
}

proc scrl_um {value} {
  return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

# Rows of the core from the bottom, which is also the order of the levels
proc scrl_rows {} {
  set rows [[ord::get_db_block] getRows]
  return [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} $rows]
}

# Row number of each row's lower edge, counted from 1 at the bottom
proc scrl_row_numbers {} {
  set numbers [dict create]
  set index 0
  foreach row [scrl_rows] {
    dict set numbers [[$row getBBox] yMin] [incr index]
  }
  return $numbers
}

proc scrl_row_of {inst numbers} {
  set y [lindex [$inst getLocation] 1]
  if {![dict exists $numbers $y]} {
    error "scrl: instance [$inst getName] at y $y lies on no row"
  }
  return [dict get $numbers $y]
}

# INVERTER, FILL, INVERTER
# Whether the block holds the row, after rows.tcl is sourced
proc scrl_inv_fill_inv_placed {} {
  global bennett_inv_fill_inv top
  set pair [expr {[llength $bennett_inv_fill_inv] == 2}]
  switch -- [string trim $::env(INV_FILL_INV)] {
    1 {
      if {!$pair} {
        error "scrl: no level of $top holds two scrl_inv_1 for the inverter, fill, inverter row, which INV_FILL_INV=1 requires"
      }
      return 1
    }
    auto {
      return $pair
    }
    0 {
      return 0
    }
    default {
      error "scrl: INV_FILL_INV is '$::env(INV_FILL_INV)', where 1, auto or 0 is expected"
    }
  }
}
