# ==========================================================================
# bo_fa_1.tcl
# Full adder: 28-transistor mirror adder
# ==========================================================================

# ------------------------------------------------------------------
# Device widths (um), one per diffusion segment
# ------------------------------------------------------------------
bo::widths {
    MN1  0.54  MN2  0.54  MN3  0.54  MN4  0.54  MN5  0.54  MN13 0.54
    MP1  0.86  MP2  0.86  MP3  0.86  MP4  0.86  MP5  0.86  MP13 0.86
    MN6  0.46  MN7  0.46  MN8  0.46  MN9  0.46
    MN10 0.46  MN11 0.46  MN12 0.46  MN14 0.46
    MP6  0.58  MP7  0.58  MP8  0.58  MP9  0.58
    MP10 0.58  MP11 0.58  MP12 0.58  MP14 0.58
}

# ------------------------------------------------------------------
# Rows and contacts
# ------------------------------------------------------------------
# Carry stage with the CO inverter, then the sum stage with the S
# inverter. The diffusion breaks once, between the two x2 joins and the
# two z1 joins.
# columns   1 cn   2 B   3 A   4 CI  5 A   6 B
#           7 CI   8 A   9 B  10 cn  11 CI 12 B  13 A  14 sn
bo::cell bo_fa_1 18 0.495 {
    {CO/CO {MN13 MP13 cn} VSS/VDD {MN1 MP1 B} x1/p1 {MN2 MP2 A} cn/cn
     {MN5 MP5 CI} x2/p2 {MN3 MP3 A} VSS/VDD {MN4 MP4 B} x2/p2}
    {VSS/VDD {MN8 MP8 CI} z1/q1 {MN6 MP6 A} VSS/VDD {MN7 MP7 B} z1/q1
     {MN9 MP9 cn} sn/sn {MN12 MP12 CI} z2/q2 {MN11 MP11 B} z3/q3
     {MN10 MP10 A} VSS/VDD {MN14 MP14 sn} S/S}
} {
    <1 p high
    1> n low    1> p high
    2> n none   2> p none
    3> n high   3> p low
    4> n high   4> p low
    5> n low    5> p high
    6> n high   6> p low
    <7 n low    <7 p high
    7> n high   7> p low
    8> n low    8> p high
    9> n high   9> p low
    10> n high  10> p low
    11> n none  11> p none
    12> n none  12> p none
    13> n low   13> p high
    14> p high
}

set x_cn [bo::xnode 3>]
set x_sn [bo::xnode 10>]

# ------------------------------------------------------------------
# Joins of x2 and z1
# ------------------------------------------------------------------
# Each join passes over the VSS diffusion just above its cut and under
# the VDD diffusion's cut, so two channel tracks stay free over it.
foreach {left right p_low} {4> 6> 2.29 7> 9> 2.49} {
    set x1 [bo::xnode $left]
    set x2 [bo::xnode $right]
    foreach x [list $x1 $x2] {
        bo::m1 [expr {$x - 0.145}] 1.07 [expr {$x + 0.145}] 1.41
    }
    bo::m1 [expr {$x1 - 0.145}] 1.25 [expr {$x2 + 0.145}] 1.41
    bo::m1 [expr {$x1 - 0.145}] $p_low [expr {$x2 + 0.145}] [expr {$p_low + 0.16}]
}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
# A on the poly jumper under the rows, its pin on R1 between the VSS
# drops of the carry stage. The pin keeps 0.22 um from the rail (M1.e).
bo::jumper JL {3 5 8 13}
bo::pad R1 3
set pin_a [bo::m1 [expr {[bo::xnode 1>] + 0.325}] 0.44 [expr {[bo::xnode 5>] - 0.325}] 0.65]

# B on the poly jumper over the rows, its pin on R5 over the z2 and z3
# nodes, clear of the sn jumper
bo::jumper JU {2 6 9 12}
bo::pad R5 12
set pin_b [bo::m1 [expr {$x_sn + 0.415}] 3.17 [expr {[bo::xnode 13>] - 0.325}] 3.38]

# CI on the lower channel track, widened for its pin in the sum stage
foreach k {4 7 11} {
    bo::gate_pad $k 1.59
}
bo::m1 [expr {[bo::xcol 4] - 0.13}] 1.59 [expr {[bo::xcol 11] + 0.13}] 1.75
set pin_ci [bo::m1 [expr {[bo::xcol 7] - 0.13}] 1.59 [expr {[bo::xnode 9>] + 0.145}] 1.80]

# ------------------------------------------------------------------
# Carry node
# ------------------------------------------------------------------
# CI's gate contact sits beside cn, so cn crosses from its NMOS cut in
# Metal2. It runs on the upper channel track to the gates of the CO
# inverter and of MN9, and steps up in the sum stage, whose narrower
# PMOS leaves the channel taller.
bo::m1 [expr {$x_cn - 0.145}] 1.05 [expr {$x_cn + 0.145}] 1.31
bo::m1 [expr {$x_cn - 0.145}] 1.93 [expr {$x_cn + 0.145}] 2.53
bo::m2_jumper cn $x_cn 1.05 2.53

bo::gate_pad 1 1.90
bo::gate_pad 10 2.15
set x_step [expr {[bo::xnode 6>] + 0.325}]
bo::m1 [expr {[bo::xcol 1] - 0.13}] 1.93 [expr {$x_step + 0.16}] 2.09
bo::m1 $x_step 1.93 [expr {$x_step + 0.16}] 2.31
bo::m1 $x_step 2.15 [expr {[bo::xcol 10] + 0.13}] 2.31

# ------------------------------------------------------------------
# Sum node
# ------------------------------------------------------------------
# CI runs on under sn to MN12, so sn crosses in Metal2 too and reaches
# the S inverter's gate over the PMOS row.
bo::m1 [expr {$x_sn - 0.145}] 0.97 [expr {$x_sn + 0.145}] 1.23
bo::m1 [expr {$x_sn - 0.145}] 2.55 [expr {$x_sn + 0.145}] 2.81
bo::m2_jumper sn $x_sn 0.97 2.81
bo::m1 [expr {$x_sn - 0.145}] 2.49 [expr {[bo::xcol 14] + 0.08}] 2.65
bo::gate_pad 14 2.15
bo::riser [bo::xcol 14] 2.15 2.65

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
foreach {ref y1 y2} {<1 2.78 2.99 14> 2.83 3.04} {
    set x [bo::xnode $ref]
    bo::m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

bo::pin A  input  signal $pin_a
bo::pin B  input  signal $pin_b
bo::pin CI input  signal $pin_ci
bo::pin CO output signal [bo::edge_output <1]
bo::pin S  output signal [bo::edge_output 14>]
bo::rail_pins

bo::finish $::env(BUILD) {CO S A B CI VDD VSS}
