# ==========================================================================
# map.tcl
# ORFS's adder map alone on RTLIL $fa cells
# ==========================================================================

yosys -import

read_verilog $::env(CELLS)
read_rtlil $::env(SOURCE)
hierarchy -check -top $::env(TOP)

# Adder map and generic techmap
techmap -map $::env(ADDER_MAP)
techmap
opt -fast -purge

tee -o $::env(STAT) stat
write_verilog -noattr $::env(NETLIST)
