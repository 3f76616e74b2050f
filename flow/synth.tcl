yosys -import

set top $::env(TOP)
set liberty $::env(LIBERTY)
set out $::env(OUT)

# READ
# The cells are read as black boxes, so that the netlist keeps each pin's direction.
read_liberty -lib $liberty
read_verilog -sv $::env(RTL)
hierarchy -check -top $top

# MAP
# ABC's default script crashes in its &nf mapper on a library with no buffer, so the mapping is built on map.
synth -top $top -flatten
abc -script "+strash;dch;map,-a;topo" -liberty $liberty
opt_clean -purge
check -assert -mapped

# NAMES
# Escaped names, such as those of a generate loop, become plain words that rows.tcl and OpenROAD take as they are.
yosys rename -unescape

# The SPICE netlist that LVS compares does not tell case apart, so a generated name must not match
# a name of the design but for case (net n1 beside port N1). A prefix that would is lengthened with
# underscores until none does.
proc scrl_free_prefix {base names} {
  set prefix $base
  while {[lsearch -regexp $names "^[string tolower $prefix]\[0-9\]+\$"] >= 0} {
    append prefix _
  }
  return $prefix
}

select -write $out/names.txt w:* c:*
set handle [open $out/names.txt]
set names {}
foreach line [split [read $handle] \n] {
  set name [string range $line [expr {[string first / $line] + 1}] end]
  if {$name ne "" && [string index $name 0] ne "\$"} {
    lappend names [string tolower $name]
  }
}
close $handle
yosys rename -enumerate -pattern [scrl_free_prefix g $names]% t:scrl_*
yosys rename -enumerate -pattern [scrl_free_prefix n $names]% w:\$*

tee -q -o $out/synth.stat stat -liberty $liberty
write_json $out/synth.json
write_verilog -noattr $out/synth.v
