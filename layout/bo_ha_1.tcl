# ==========================================================================
# bo_ha_1.tcl
# Half adder: NAND2 and OAI21 with output inverters
# ==========================================================================

# ------------------------------------------------------------------
# Device widths (um), one per diffusion segment
# ------------------------------------------------------------------
bo::widths {
    MN1 0.50  MN2 0.50  MN6 0.50
    MP1 0.72  MP2 0.72  MP6 0.72
    MN3 0.44  MN4 0.44  MN5 0.44  MN7 0.44
    MP3 0.72  MP4 0.72  MP5 0.72  MP7 0.72
}

# ------------------------------------------------------------------
# Rows and contacts
# ------------------------------------------------------------------
# NAND2 with the CO inverter, then the OAI21 with the S inverter.
# columns   1 cn   2 B   3 A   4 A   5 B   6 cn   7 sn
# z1 is visited twice and joined under the NMOS row, so sn can keep
# the cut beside the channel and run right over the z1 and VSS cuts.
bo::cell bo_ha_1 11 0.600 {
    {CO/CO {MN6 MP6 cn} VSS/VDD {MN2 MP2 B} x1/cn {MN1 MP1 A} cn/VDD}
    {z1/VDD {MN3 MP3 A} sn/q1 {MN4 MP4 B} z1/sn {MN5 MP5 cn} VSS/VDD
     {MN7 MP7 sn} S/S}
} {
    1> n low    1> p high
    2> n none   2> p low
    3> n high   3> p high
    <4 n low    <4 p high
    4> n high   4> p none
    5> n low    5> p low
    6> n low    6> p high
    7> n low    7> p high
}

set x_cn_p     [bo::xnode 2>]
set x_cn       [bo::xnode 3>]
set x_z1_left  [bo::xnode <4]
set x_sn       [bo::xnode 4>]
set x_z1_right [bo::xnode 5>]
set x_sn_p     [bo::xnode 5>]
set x_s        [bo::xnode 7>]

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
# A on the poly jumper under the rows, its pin on R1 between the VSS
# drop and the z1 join. The pin keeps 0.22 um from the rail (M1.e).
bo::jumper JL {3 4}
bo::pad R1 3
set pin_a [bo::m1 [expr {[bo::xnode 1>] + 0.325}] 0.44 [expr {$x_z1_left - 0.325}] 0.65]

# B on the poly jumper over the rows, its pin on R5 between the VDD
# rises of the OAI21
bo::jumper JU {2 5}
bo::pad R5 5
set pin_b [bo::m1 [expr {$x_z1_left + 0.325}] 3.17 [expr {[bo::xnode 6>] - 0.325}] 3.38]

# ------------------------------------------------------------------
# z1 join
# ------------------------------------------------------------------
# Both z1 cuts drop to R1 and meet under the sn node.
foreach x [list $x_z1_left $x_z1_right] {
    bo::m1 [expr {$x - 0.145}] 0.44 [expr {$x + 0.145}] 1.07
}
bo::m1 [expr {$x_z1_left - 0.145}] 0.44 [expr {$x_z1_right + 0.145}] 0.60

# ------------------------------------------------------------------
# NAND node
# ------------------------------------------------------------------
# cn runs on the lower channel track from the CO inverter's gate to
# MN5, with a drop from its PMOS cut and a rise from its NMOS cut.
bo::gate_pad 1 1.59
bo::gate_pad 6 1.59
bo::m1 [expr {[bo::xcol 1] - 0.13}] 1.59 [expr {[bo::xcol 6] + 0.13}] 1.75
lassign [bo::contact_range [bo::node_index 2>] p] - cn_p_cut
bo::m1 [expr {$x_cn_p - 0.145}] 1.59 [expr {$x_cn_p + 0.145}] $cn_p_cut
bo::m1 [expr {$x_cn - 0.145}] 1.07 [expr {$x_cn + 0.145}] 1.75

# ------------------------------------------------------------------
# XNOR node
# ------------------------------------------------------------------
# sn leaves its NMOS cut just above the z1 and VSS cuts, which keeps
# the lower track free for cn, and meets the drop from its PMOS cut on
# the upper track at the S inverter's gate.
set x_gate [bo::xcol 7]
bo::m1 [expr {$x_sn - 0.145}] 1.07 [expr {$x_sn + 0.145}] 1.41
bo::m1 [expr {$x_sn - 0.145}] 1.25 [expr {$x_gate + 0.13}] 1.41
bo::gate_pad 7 1.59
bo::m1 [expr {$x_gate - 0.13}] 1.25 [expr {$x_gate + 0.13}] 2.09
lassign [bo::contact_range [bo::node_index 5>] p] - sn_p_cut
bo::m1 [expr {$x_sn_p - 0.145}] 1.93 [expr {$x_gate + 0.13}] 2.09
bo::m1 [expr {$x_sn_p - 0.145}] 1.93 [expr {$x_sn_p + 0.145}] $sn_p_cut

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------
# S keeps one cut on each side, so each is padded to a Via1 landing.
bo::m1 [expr {$x_s - 0.145}] 0.86 [expr {$x_s + 0.145}] 1.07
bo::m1 [expr {$x_s - 0.145}] 2.78 [expr {$x_s + 0.145}] 2.99

bo::pin A  input  signal $pin_a
bo::pin B  input  signal $pin_b
bo::pin CO output signal [bo::edge_output <1]
bo::pin S  output signal [bo::edge_output 7>]
bo::rail_pins

bo::finish $::env(BUILD) {CO S A B VDD VSS}
