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

proc scrl_row_of {inst} {
  set y [lindex [$inst getLocation] 1]
  set index 0
  foreach row [scrl_rows] {
    incr index
    if {[[$row getBBox] yMin] == $y} {
      return $index
    }
  }
  error "scrl: instance [$inst getName] at y $y lies on no row"
}
