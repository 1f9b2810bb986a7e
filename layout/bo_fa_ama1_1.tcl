# ==========================================================================
# bo_fa_ama1_1.tcl
# Approximate mirror adder AMA1, S from the inner node
# ==========================================================================

# ------------------------------------------------------------------
# Device widths (um), one per diffusion segment
# ------------------------------------------------------------------
bo::widths {
    MN1 0.60  MN2 0.60  MN3 0.60
    MP1 1.00  MP2 1.00  MP3 1.00
    MN4 0.60
    MP4 1.00
}

# ------------------------------------------------------------------
# Rows and contacts
# ------------------------------------------------------------------
# The stage, then the CO inverter after a break, because the PMOS row
# ends on S where the inverter needs VDD.
# columns   1 CI   2 A   3 B   4 S
# n1 has no cut, as a series node needs none. The VDD node between the
# two p1 visits keeps only the cut beside the rail.
bo::cell bo_fa_ama1_1 7 0.380 {
    {VSS/p1 {MN3 MP2 CI} n1/VDD {MN2 MP1 A} S/p1 {MN1 MP3 B} VSS/S}
    {VSS/VDD {MN4 MP4 S} CO/CO}
} {
    1> n none   1> p high
}

set x_s  [bo::xnode 2>]
set x_sp [bo::xnode 3>]

# ------------------------------------------------------------------
# p1 join
# ------------------------------------------------------------------
# With a stage PMOS narrower than 0.64 um the join would come within
# 0.18 um of the VDD cut, and bo::p_join refuses it.
bo::p_join <1 2>

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
# A on R1 between the VSS drops, B on R5 between the VDD rises and CI
# in the channel. A's bar keeps 0.22 um from the rail (M1.e).
bo::pad R1 2
set pin_a [bo::m1 [expr {[bo::xnode <1] + 0.325}] 0.44 [expr {[bo::xnode 3>] - 0.325}] 0.65]

bo::pad R5 3
set pin_b [bo::m1 [expr {[bo::xnode 1>] + 0.325}] 3.17 [expr {[bo::xnode <4] - 0.325}] 3.38]

bo::gate_pad 1 1.59
set pin_ci [bo::m1 [expr {[bo::xnode <1] - 0.145}] 1.59 [expr {$x_s - 0.325}] 1.80]

# ------------------------------------------------------------------
# Inner node S
# ------------------------------------------------------------------
# S leaves the NMOS row at 2>, crosses to the PMOS node at 3> and runs
# on to the CO inverter's gate, all on the lower channel track.
lassign [bo::contact_range [bo::node_index 2>] n] s_n_low -
lassign [bo::contact_range [bo::node_index 3>] p] s_p_low -
bo::m1 [expr {$x_s - 0.145}] $s_n_low [expr {$x_s + 0.145}] 1.80
bo::m1 [expr {$x_sp - 0.145}] 1.59 [expr {$x_sp + 0.145}] [expr {$s_p_low + 0.16}]
bo::gate_pad 4 1.59
bo::m1 [expr {$x_s - 0.145}] 1.59 [expr {[bo::xcol 4] + 0.13}] 1.80

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
bo::pin A  input  signal $pin_a
bo::pin B  input  signal $pin_b
bo::pin CI input  signal $pin_ci
bo::pin S  output signal [list [expr {$x_s - 0.145}] $s_n_low [expr {$x_s + 0.145}] 1.80]
bo::pin CO output signal [bo::edge_output 4>]
bo::rail_pins

bo::finish $::env(BUILD) {CO S A B CI VDD VSS}
