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
yosys rename -enumerate -pattern g% t:scrl_*
yosys rename -enumerate -pattern n% w:\$*

tee -q -o $out/synth.stat stat -liberty $liberty
write_json $out/synth.json
write_verilog -noattr $out/synth.v
