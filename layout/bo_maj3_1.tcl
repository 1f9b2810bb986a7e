# ==========================================================================
# bo_maj3_1.tcl
# Majority gate: mirror carry stage and inverter
# ==========================================================================

# ------------------------------------------------------------------
# Device widths (um)
# ------------------------------------------------------------------
bo::widths {
    MN1 0.46  MN2 0.46  MN3 0.46  MN4 0.46  MN5 0.46  MN6 0.46
    MP1 0.72  MP2 0.72  MP3 0.72  MP4 0.72  MP5 0.72  MP6 0.72
}

# ------------------------------------------------------------------
# Rows and contacts
# ------------------------------------------------------------------
# columns   1 cn   2 B   3 A   4 C   5 A   6 B
# Rail nodes keep the cut beside their rail and x2 the cut beside the
# channel, so the x2 joins pass over the VSS and VDD diffusion. x1 has
# no cut, as a series node needs none.
bo::cell bo_maj3_1 8 0.430 {
    {X/X {MN6 MP6 cn} VSS/VDD {MN1 MP1 B} x1/p1 {MN2 MP2 A} cn/cn
     {MN5 MP5 C} x2/p2 {MN3 MP3 A} VSS/VDD {MN4 MP4 B} x2/p2}
} {
    <1 p high
    1> n low   1> p high
    2> n none  2> p none
    3> n low   3> p low
    4> n high  4> p low
    5> n low   5> p high
    6> n high  6> p low
}

set x_cn  [bo::xnode 3>]
set x_x2  [bo::xnode 4>]
set x_end [bo::xnode 6>]

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
# A on the poly jumper under the rows, its pin on R1 between the VSS
# drops. The pin keeps 0.22 um from the rail (M1.e).
bo::jumper JL {3 5}
bo::pad R1 3
set pin_a [bo::m1 [expr {[bo::xnode 1>] + 0.325}] 0.44 [expr {[bo::xnode 5>] - 0.325}] 0.65]

# B on the poly jumper over the rows, its pin in the channel
bo::jumper JU {2 6}
bo::gate_pad 2 1.59
set b_left [expr {[bo::xcol 1] + 0.31}]
set pin_b [bo::m1 $b_left 1.59 [expr {$b_left + 0.70}] 1.80]

# C in the channel, its pin running over the x2 joins
bo::gate_pad 4 1.59
set pin_c [bo::m1 [expr {[bo::xcol 4] - 0.13}] 1.59 [expr {$x_end + 0.11}] 1.80]

# ------------------------------------------------------------------
# Carry node
# ------------------------------------------------------------------
# C's gate contact sits beside cn, so cn crosses the channel in
# Metal2 and reaches the inverter's gate over the PMOS row. The vias
# sit beside the diffusion cuts, never on them.
bo::m1 [expr {$x_cn - 0.145}] 0.91 [expr {$x_cn + 0.145}] 1.17
bo::m1 [expr {$x_cn - 0.145}] 2.41 [expr {$x_cn + 0.145}] 2.68
bo::m2_jumper cn $x_cn 1.17 2.68
bo::m1 [expr {[bo::xcol 1] - 0.08}] 2.41 [expr {$x_cn + 0.145}] 2.57
bo::gate_pad 1 1.95
bo::riser [bo::xcol 1] 1.95 2.57

# ------------------------------------------------------------------
# x2 joins
# ------------------------------------------------------------------
foreach ref {4> 6>} {
    set x [bo::xnode $ref]
    bo::m1 [expr {$x - 0.145}] 1.07 [expr {$x + 0.145}] 1.41
}
bo::m1 [expr {$x_x2 - 0.145}] 1.25 [expr {$x_end + 0.145}] 1.41
bo::m1 [expr {$x_x2 - 0.145}] 2.41 [expr {$x_end + 0.145}] 2.57

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
set x_out [bo::xnode <1]
bo::m1 [expr {$x_out - 0.145}] 2.78 [expr {$x_out + 0.145}] 2.99

bo::pin A input  signal $pin_a
bo::pin B input  signal $pin_b
bo::pin C input  signal $pin_c
bo::pin X output signal [bo::edge_output <1]
bo::rail_pins

bo::finish $::env(BUILD) {X A B C VDD VSS}
