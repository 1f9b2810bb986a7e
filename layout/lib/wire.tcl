# ==========================================================================
# wire.tcl
# Poly contacts, poly jumpers, outputs and rail drops
# ==========================================================================

# Tracks (um)
#   R1   Metal1 below the NMOS row, poly contacts at column feet
#   R5   Metal1 above the PMOS row, poly contacts at column heads
#   JL   poly jumper under R1, JU poly jumper over R5
# Rail drops are drawn last, so they can keep clear of the R1 and R5
# contacts that are already placed.

# --------------------------------------------------------------------------
# Poly contacts
# --------------------------------------------------------------------------
proc bo::record_pad {track k} {
    variable pads
    if {[lsearch -exact $pads [list $track $k]] < 0} {
        lappend pads [list $track $k]
    }
}

proc bo::has_pad {track k} {
    variable pads
    return [expr {[lsearch -exact $pads [list $track $k]] >= 0}]
}

proc bo::column_foot {k y} {
    variable column
    variable plan
    set xc [xcol $k]
    rect poly [expr {$xc - $plan(poly_half)}] $y \
              [expr {$xc + $plan(poly_half)}] $column($k,nbot)
}

proc bo::column_head {k y} {
    variable column
    variable plan
    set xc [xcol $k]
    rect poly [expr {$xc - $plan(poly_half)}] $column($k,ptop) \
              [expr {$xc + $plan(poly_half)}] $y
}

proc bo::contact_at {xc y1 y2} {
    variable plan
    set c  [expr {$plan(contact) / 2.0}]
    set pp [expr {$c + $plan(pad_poly)}]
    set pr $plan(pad_reach)
    rect poly [expr {$xc - $pp}] [expr {$y1 - $plan(pad_poly)}] \
              [expr {$xc + $pp}] [expr {$y2 + $plan(pad_poly)}]
    rect metal1 [expr {$xc - $pr}] $y1 [expr {$xc + $pr}] $y2
    rect polycont [expr {$xc - $c}] $y1 [expr {$xc + $c}] $y2
}

proc bo::pad {track k} {
    variable plan
    variable column
    set xc [xcol $k]
    switch -- $track {
        R1 {
            if {$column($k,nbot) - $plan(r1_top) < 0.14 - 1e-9} {
                fail "R1 contact of column $k is closer than 0.14 um to Activ"
            }
            column_foot $k [expr {$plan(r1_bottom) - $plan(pad_poly)}]
            contact_at $xc $plan(r1_bottom) $plan(r1_top)
            record_pad R1 $k
            fill_pad_jumper R1 $k
        }
        R5 {
            if {$plan(r5_bottom) - $column($k,ptop) < 0.14 - 1e-9} {
                fail "R5 contact of column $k is closer than 0.14 um to Activ"
            }
            column_head $k [expr {$plan(r5_top) + $plan(pad_poly)}]
            contact_at $xc $plan(r5_bottom) $plan(r5_top)
            record_pad R5 $k
            fill_pad_jumper R5 $k
        }
        default {fail "no contact track $track"}
    }
    record_pad $track $k
}

# --------------------------------------------------------------------------
# Poly
# --------------------------------------------------------------------------
# A jumper joins the listed columns of one net under R1 (JL) or over R5
# (JU); the columns it passes keep their ends clear of it.
proc bo::jumper {track cols} {
    variable plan
    variable column
    set cols [lsort -integer $cols]
    set x1 [expr {[xcol [lindex $cols 0]] - $plan(poly_half)}]
    set x2 [expr {[xcol [lindex $cols end]] + $plan(poly_half)}]

    # Columns passed over end a gate extension short of the row, and
    # that end must keep the poly space (Gat.b) from the jumper.
    set reach [expr {$plan(gate_extension) + $plan(m1_space)}]
    for {set k [lindex $cols 0]} {$k <= [lindex $cols end]} {incr k} {
        if {$k in $cols} continue
        if {$track eq "JL" && $column($k,nbot) - $reach < $plan(jl_top) - 1e-9} {
            fail "column $k ends within 0.18 um of the JL jumper"
        }
        if {$track eq "JU" && $column($k,ptop) + $reach > $plan(ju_bottom) + 1e-9} {
            fail "column $k ends within 0.18 um of the JU jumper"
        }
    }
    switch -- $track {
        JL {
            rect poly $x1 $plan(jl_bottom) $x2 $plan(jl_top)
            foreach k $cols {
                column_foot $k $plan(jl_bottom)
                record_pad JL $k
                fill_pad_jumper R1 $k
            }
        }
        JU {
            rect poly $x1 $plan(ju_bottom) $x2 $plan(ju_top)
            foreach k $cols {
                column_head $k $plan(ju_top)
                record_pad JU $k
                fill_pad_jumper R5 $k
            }
        }
        default {fail "no jumper track $track"}
    }
}

# A column with both a contact and a jumper gets the poly between them
# filled, or the 0.03 um notch breaks Gat.b.
proc bo::fill_pad_jumper {track k} {
    variable plan
    set jumper [expr {$track eq "R1" ? "JL" : "JU"}]
    if {![has_pad $track $k] || ![has_pad $jumper $k]} {
        return
    }
    set xc [xcol $k]
    set pp [expr {$plan(contact) / 2.0 + $plan(pad_poly)}]
    if {$track eq "R1"} {
        rect poly [expr {$xc - $pp}] $plan(jl_bottom) [expr {$xc + $pp}] $plan(r1_bottom)
    } else {
        rect poly [expr {$xc - $pp}] $plan(r5_top) [expr {$xc + $pp}] $plan(ju_top)
    }
}

# --------------------------------------------------------------------------
# Outputs at the cell edges
# --------------------------------------------------------------------------
# The riser sits outside the end node, clear of the first column's
# channel contact, and carries the output label.
proc bo::edge_output {ref} {
    variable node
    variable nodes
    variable plan
    set i [node_index $ref]
    if {$node($i,n) ne $node($i,p)} {
        fail "output node $ref joins $node($i,n) to $node($i,p)"
    }
    set x $node($i,x)
    if {$i == 1} {
        set x1 [expr {$x - $plan(edge_riser_out)}]
        set x2 [expr {$x - $plan(edge_riser_in)}]
    } elseif {$i == $nodes} {
        set x1 [expr {$x + $plan(edge_riser_in)}]
        set x2 [expr {$x + $plan(edge_riser_out)}]
    } else {
        fail "output node $ref is not at a cell edge"
    }
    variable width
    if {min($x1, $x2) < 0.09 - 1e-9 || max($x1, $x2) > $width - 0.09 + 1e-9} {
        fail "output riser of node $ref lies within 0.09 um of the cell side"
    }
    lassign [stripe $i n] - - ny1 -
    lassign [stripe $i p] - - - py2
    rect metal1 $x1 $ny1 $x2 $py2
    return [list $x1 $ny1 $x2 $py2]
}

# --------------------------------------------------------------------------
# Rail drops
# --------------------------------------------------------------------------
# Every VSS node drops to the VSS rail and every VDD node rises to the
# VDD rail, straight from its stripe. A drop passes 0.005 um from an R1
# (R5) contact on a neighbouring column, so the two never meet.
proc bo::rails {} {
    variable node
    variable nodes
    variable t
    set h $t(cell_height)
    for {set i 1} {$i <= $nodes} {incr i} {
        foreach side {n p} rail {VSS VDD} track {R1 R5} {
            if {$node($i,$side) ne $rail} continue
            foreach k $node($i,cols) {
                if {[has_pad $track $k]} {
                    fail "$rail node at x = $node($i,x) is next to the $track contact of column $k"
                }
            }
            set mode [mode $i $side]
            if {$mode eq "none" || ($side eq "n" && $mode eq "high")
                    || ($side eq "p" && $mode eq "low")} {
                fail "$rail node at x = $node($i,x) keeps no cut beside its rail"
            }
            lassign [stripe $i $side] sx1 sx2
            lassign [contact_range $i $side] cy1 cy2
            if {$side eq "n"} {
                rect metal1 $sx1 0 $sx2 $cy1
            } else {
                rect metal1 $sx1 $cy2 $sx2 $h
            }
        }
    }
}

# --------------------------------------------------------------------------
# Stripe area
# --------------------------------------------------------------------------
# A narrow device leaves its contact stripe under the minimum Metal1
# area, so every stripe is widened to the via reach. A node that keeps
# one cut gets a pad of that cut's height.
proc bo::stripes {} {
    variable node
    variable nodes
    variable plan
    for {set i 1} {$i <= $nodes} {incr i} {
        foreach side {n p} {
            set range [contact_range $i $side]
            if {$range eq ""} continue
            lassign $range y1 y2
            set x $node($i,x)
            set vr $plan(via_reach)
            rect metal1 [expr {$x - $vr}] $y1 [expr {$x + $vr}] $y2
        }
    }
}
