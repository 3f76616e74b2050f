source [file join [file dirname [info script]] common.tcl]

scrl_read_design
read_db $block_dir/4_power.odb

# ROUTING
# Signals rise to met3 and met4 between rows, because the clock tracks cut met2 in every row.
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
global_route -guide_file $block_dir/route.guide
detailed_route \
  -or_seed $::env(ROUTE_SEED) -output_drc $block_dir/route_drc.rpt -verbose 0
set violations [detailed_route_num_drvs]
if {$violations != 0} {
  error "scrl: the detailed router left $violations violations, listed in $block_dir/route_drc.rpt"
}

write_db $block_dir/6_final.odb
write_def $block_dir/6_final.def
write_verilog $block_dir/6_final.v
write_verilog -include_pwr_gnd $block_dir/6_final_powered.v

# REPORT
# Rows from the bottom, with the cells of each
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set report [open $block_dir/report.txt w]
set die [$block getDieArea]
set core [$block getCoreArea]
puts $report [format "die %.2f x %.2f um, core %.2f x %.2f um, %d rows" \
  [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}] \
  [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}] [llength [scrl_rows]]]
set index 0
foreach row [scrl_rows] {
  incr index
  array unset count
  foreach inst [$block getInsts] {
    if {[lindex [$inst getLocation] 1] == [[$row getBBox] yMin]} {
      incr count([[$inst getMaster] getName])
    }
  }
  set cells {}
  foreach master [lsort [array names count]] {
    lappend cells "$master $count($master)"
  }
  puts $report "row $index [$row getOrient] PC_P_$index PC_N_$index: [join $cells {, }]"
}
close $report
