# ==========================================================================
# synth.tcl
# ORFS's adder steps on a generic netlist
# ==========================================================================

yosys -import

# The order follows ORFS's synth.tcl: coarse synthesis, fine synthesis,
# extract_fa, the adder map, then the generic techmap.
read_verilog $::env(SOURCE)
hierarchy -check -top $::env(TOP)
synth -flatten -top $::env(TOP) -run :fine
synth -top $::env(TOP) -run fine:
opt -purge
extract_fa
techmap -map $::env(ADDER_MAP)
techmap
opt -fast -purge

tee -o $::env(STAT) stat
write_verilog -noattr $::env(NETLIST)
