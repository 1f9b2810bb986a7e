# ==========================================================================
# synth.tcl
# ORFS's adder steps on a generic netlist
# ==========================================================================

yosys -import

# The cells are read first, as ORFS reads its Liberty files. Without
# their port directions the final opt cannot remove the unused half
# adders that extract_fa leaves behind.
read_verilog $::env(CELLS)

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
