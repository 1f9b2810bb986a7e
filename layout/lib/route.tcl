# ==========================================================================
# route.tcl
# Metal1 wires, gate contacts, Via1 and Metal2 jumpers
# ==========================================================================

namespace eval bo {
    variable jumpers {}
}

# --------------------------------------------------------------------------
# Metal1
# --------------------------------------------------------------------------
proc bo::m1 {x1 y1 x2 y2} {
    rect metal1 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    return [list [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
                 [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]]
}

# A vertical Metal1 wire one minimum width wide, centred on x
proc bo::riser {x y1 y2} {
    return [m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2]
}

# --------------------------------------------------------------------------
# Gate contacts in the channel
# --------------------------------------------------------------------------
# A poly contact on column k whose cut starts at y. The poly pad keeps
# 0.07 um from the column's own devices (Gat.d).
proc bo::gate_pad {k y} {
    variable plan
    variable column
    set xc [xcol $k]
    set y2 [expr {$y + $plan(contact)}]
    set low  [expr {$column($k,ntop) + 0.07 + $plan(pad_poly)}]
    set high [expr {$column($k,pbot) - 0.07 - $plan(pad_poly)}]
    if {$y < $low - 1e-9 || $y2 > $high + 1e-9} {
        fail "gate contact of column $k at $y um lies outside the channel ($low to $high um)"
    }
    contact_at $xc $y $y2
    record_pad T1 $k
    return [list [fmt [expr {$xc - $plan(pad_reach)}]] [fmt $y] \
                 [fmt [expr {$xc + $plan(pad_reach)}]] [fmt $y2]]
}

# --------------------------------------------------------------------------
# Via1 and Metal2
# --------------------------------------------------------------------------
# Via1 with its Metal1 and Metal2 landings. The landings take their
# 0.05 um end caps along y, so each is one via plus 0.01 um wide.
# Magic writes a 0.19 um cut only into a via1 area of 0.20 um or more.
proc bo::via1 {x y} {
    set v  0.100
    set m1 0.105
    set m2 0.100
    set e  0.145
    rect metal1 [expr {$x - $m1}] [expr {$y - $e}] [expr {$x + $m1}] [expr {$y + $e}]
    rect metal2 [expr {$x - $m2}] [expr {$y - $e}] [expr {$x + $m2}] [expr {$y + $e}]
    rect via1   [expr {$x - $v}]  [expr {$y - $v}] [expr {$x + $v}]  [expr {$y + $v}]
}

# A vertical Metal2 jumper one track wide, with a Via1 at each end. It
# joins two Metal1 shapes of one net at the same x.
proc bo::m2_jumper {net x y1 y2} {
    variable jumpers
    if {$y2 < $y1} {
        lassign [list $y1 $y2] y2 y1
    }
    if {$y2 - $y1 < 0.41 - 1e-9} {
        fail "Metal2 jumper of $net at x = $x is shorter than one via pitch"
    }
    via1 $x $y1
    via1 $x $y2
    rect metal2 [expr {$x - 0.1}] [expr {$y1 - 0.145}] [expr {$x + 0.1}] [expr {$y2 + 0.145}]
    lappend jumpers [list $net [fmt $x] [fmt $y1] [fmt $y2]]
}

# --------------------------------------------------------------------------
# PMOS joins
# --------------------------------------------------------------------------
# Joins two PMOS visits of one net at the bottom of the left node's cut.
# The join fails where it would come within the Metal1 space of a cut
# kept by a node between the two, which holds a narrow PMOS row back.
proc bo::p_join {left right} {
    variable node
    variable plan
    set i1 [node_index $left]
    set i2 [node_index $right]
    if {$i2 <= $i1} {
        fail "PMOS join from $left to $right does not run left to right"
    }
    if {$node($i1,p) ne $node($i2,p)} {
        fail "PMOS join from $left to $right joins $node($i1,p) to $node($i2,p)"
    }
    set ends {}
    foreach i [list $i1 $i2] {
        set range [contact_range $i p]
        if {$range eq ""} {
            fail "PMOS node at x = $node($i,x) keeps no cut for the join"
        }
        lappend ends $range
    }
    set y1 [lindex $ends 0 0]
    set y2 [expr {$y1 + $plan(contact)}]
    foreach range $ends i [list $i1 $i2] {
        lassign $range r1 r2
        if {$y1 < $r1 - 1e-9 || $y2 > $r2 + 1e-9} {
            fail "PMOS join at [fmt $y1] um misses the cut of the node at x = $node($i,x)"
        }
    }
    for {set i [expr {$i1 + 1}]} {$i < $i2} {incr i} {
        set range [contact_range $i p]
        if {$range eq ""} continue
        lassign $range c1 c2
        if {$c1 < $y2 + $plan(m1_space) - 1e-9 && $c2 > $y1 - $plan(m1_space) + 1e-9} {
            fail "PMOS join from $left to $right passes within $plan(m1_space) um of the cut at x = $node($i,x)"
        }
    }
    return [m1 [expr {$node($i1,x) - $plan(via_reach)}] $y1 \
               [expr {$node($i2,x) + $plan(via_reach)}] $y2]
}
