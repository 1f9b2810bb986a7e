# ==========================================================================
# bo_fa_ama1_1.tcl
# Approximate mirror adder AMA1 with output inverters
# ==========================================================================

# ------------------------------------------------------------------
# Device widths (um), one per diffusion segment
# ------------------------------------------------------------------
bo::widths {
    MN1 0.60  MN2 0.60  MN3 0.60
    MP1 1.00  MP2 1.00  MP3 1.00
    MN4 0.60
    MP4 1.00
    MN5 0.44  MN6 0.44
    MP5 0.86  MP6 0.86
}

# ------------------------------------------------------------------
# Rows and contacts
# ------------------------------------------------------------------
# The stage, the CO inverter and the two S inverters, each after a
# break, because the stage's PMOS row ends on cn and CO and sn end
# their segments.
# columns   1 CI   2 A   3 B   4 cn   5 cn   6 sn
# n1 has no cut, as a series node needs none. The VDD node between the
# two p1 visits keeps only the cut beside the rail.
bo::cell bo_fa_ama1_1 10 0.290 {
    {VSS/p1 {MN3 MP2 CI} n1/VDD {MN2 MP1 A} cn/p1 {MN1 MP3 B} VSS/cn}
    {VSS/VDD {MN4 MP4 cn} CO/CO}
    {sn/sn {MN5 MP5 cn} VSS/VDD {MN6 MP6 sn} S/S}
} {
    1> n none   1> p high
}

set x_cn   [bo::xnode 2>]
set x_cn_p [bo::xnode 3>]
set x_gate [bo::xnode <4]
set x_co   [bo::xnode 4>]
set x_sn   [bo::xnode <5]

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
set pin_ci [bo::m1 [expr {[bo::xnode <1] - 0.145}] 1.59 [expr {$x_cn - 0.325}] 1.80]

# ------------------------------------------------------------------
# Inner node cn
# ------------------------------------------------------------------
# cn leaves the NMOS row at 2>, crosses to the PMOS node at 3> and runs
# on the lower channel track to a poly contact over the CO inverter's
# VSS node. A contact on column 4 itself would overlap CO's stripe, so
# poly carries cn on to column 4, and the JL jumper on to column 5.
lassign [bo::contact_range [bo::node_index 2>] n] cn_n_low -
lassign [bo::contact_range [bo::node_index 3>] p] cn_p_low -
bo::m1 [expr {$x_cn - 0.145}] $cn_n_low [expr {$x_cn + 0.145}] 1.80
bo::m1 [expr {$x_cn_p - 0.145}] 1.59 [expr {$x_cn_p + 0.145}] [expr {$cn_p_low + 0.16}]
bo::contact_at $x_gate 1.59 1.75
bo::rect poly [expr {$x_gate - 0.15}] 1.52 [expr {[bo::xcol 4] + 0.065}] 1.82
bo::m1 [expr {$x_cn - 0.145}] 1.59 [expr {$x_gate + 0.13}] 1.80
bo::jumper JL {4 5}

# ------------------------------------------------------------------
# S inverters
# ------------------------------------------------------------------
# sn crosses the channel at its node and runs on the lower track to
# the second inverter's gate, over column 5's poly.
lassign [bo::contact_range [bo::node_index <5] n] sn_n_low -
lassign [bo::contact_range [bo::node_index <5] p] - sn_p_high
bo::m1 [expr {$x_sn - 0.145}] $sn_n_low [expr {$x_sn + 0.145}] $sn_p_high
bo::gate_pad 6 1.59
bo::m1 [expr {$x_sn - 0.145}] 1.59 [expr {[bo::xcol 6] + 0.13}] 1.80

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
lassign [bo::contact_range [bo::node_index 4>] n] co_n_low -
lassign [bo::contact_range [bo::node_index 4>] p] - co_p_high

bo::pin A  input  signal $pin_a
bo::pin B  input  signal $pin_b
bo::pin CI input  signal $pin_ci
bo::pin CO output signal [bo::m1 [expr {$x_co - 0.145}] $co_n_low [expr {$x_co + 0.145}] $co_p_high]
bo::pin S  output signal [bo::edge_output 6>]
bo::rail_pins

bo::finish $::env(BUILD) {CO S A B CI VDD VSS}
