# ==========================================================================
# wire.tcl
# Poly contacts, Metal1 tracks, poly jumpers and Metal2 joins
# ==========================================================================

# Tracks (um)
#   R1   Metal1 below the NMOS row, poly contacts at column feet
#   T1   poly contacts in the channel, Metal1 between them
#   T2   Metal1 above T1, reached by a jog from a T1 contact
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
        T1 {
            contact_at $xc $plan(t1_bottom) $plan(t1_top)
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

# A T1 contact that carries a Via1 up to Metal2
proc bo::via_pad {k} {
    variable plan
    pad T1 $k
    set xc [xcol $k]
    set vr $plan(via_pad_reach)
    set y1 $plan(via_pad_bottom)
    set y2 $plan(t1_via_top)
    rect metal1 [expr {$xc - $vr}] $y1 [expr {$xc + $vr}] $y2
    via_at $xc $plan(m2_channel)
    record_pad T2 $k
}

proc bo::via_at {x y} {
    variable plan
    set v  [expr {$plan(via_size) / 2.0}]
    set vr $plan(via_reach)
    set m  $plan(m2_half)
    rect metal2 [expr {$x - $vr}] [expr {$y - $m}] [expr {$x + $vr}] [expr {$y + $m}]
    rect via1   [expr {$x - $v}]  [expr {$y - $v}] [expr {$x + $v}]  [expr {$y + $v}]
}

# --------------------------------------------------------------------------
# Metal1 tracks
# --------------------------------------------------------------------------
proc bo::track {track k1 k2} {
    variable plan
    if {$k2 < $k1} {
        lassign [list $k1 $k2] k2 k1
    }
    set x1 [xcol $k1]
    set x2 [xcol $k2]
    set pr $plan(pad_reach)
    switch -- $track {
        R1 - R5 - T1 {
            pad $track $k1
            pad $track $k2
            set y1 $plan([string tolower $track]_bottom)
            set y2 $plan([string tolower $track]_top)
            rect metal1 [expr {$x1 - $pr}] $y1 [expr {$x2 + $pr}] $y2
            if {$track eq "T1"} {
                for {set k [expr {$k1 + 1}]} {$k < $k2} {incr k} {
                    record_pad T1 $k
                }
            }
            return [list [expr {$x1 - $pr}] $y1 [expr {$x2 + $pr}] $y2]
        }
        T2 {
            set j $plan(jog_half)
            foreach k [list $k1 $k2] {
                pad T1 $k
                set xc [xcol $k]
                rect metal1 [expr {$xc - $j}] $plan(t1_top) [expr {$xc + $j}] $plan(t2_bottom)
            }
            rect metal1 [expr {$x1 - $j}] $plan(t2_bottom) [expr {$x2 + $j}] $plan(t2_top)
            return [list [expr {$x1 - $j}] $plan(t2_bottom) [expr {$x2 + $j}] $plan(t2_top)]
        }
        default {fail "no Metal1 track $track"}
    }
}

# A lone contact that serves as a pin grows towards its row, then
# sideways, until it has the minimum Metal1 area. It must stay 0.18 um
# from every rail drop and from the contacts of other columns.
proc bo::pin_pad {track k} {
    variable plan
    variable node
    variable nodes
    pad $track $k
    set xc [xcol $k]
    set s  $plan(m1_space)
    if {$track eq "R1"} {
        set y1   $plan(r1_band_bottom)
        set y2   [expr {[lowest_nmos] + $plan(diff_enclosure) - $s}]
        set rail VSS
        set side n
    } elseif {$track eq "R5"} {
        set y1   [expr {[highest_pmos] - $plan(diff_enclosure) + $s}]
        set y2   $plan(r5_band_top)
        set rail VDD
        set side p
    } else {
        fail "pins are drawn on R1 or R5, not $track"
    }
    set height [expr {$y2 - $y1}]
    if {$height < 0.16 - 1e-9} {
        fail "pin contact of column $k on $track has only $height um of height"
    }
    set half [expr {max($plan(pad_reach), $plan(m1_min_area) / $height / 2.0)}]
    set half [expr {ceil($half / 0.005 - 1e-6) * 0.005}]
    set x1 [expr {$xc - $half}]
    set x2 [expr {$xc + $half}]
    for {set i 1} {$i <= $nodes} {incr i} {
        if {$node($i,$side) ne $rail} continue
        set dx [expr {abs($node($i,x) - $xc) - $half - $plan(via_reach)}]
        if {$dx < $s - 1e-9} {
            fail "pin contact of column $k on $track comes within $dx um of a $rail drop"
        }
    }
    foreach other [column_list] {
        if {$other == $k || ![has_pad $track $other]} continue
        set dx [expr {abs([xcol $other] - $xc) - $half - $plan(pad_reach)}]
        if {$dx < $s - 1e-9} {
            fail "pin contact of column $k on $track comes within $dx um of column $other"
        }
    }
    rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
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

proc bo::bridge {k1 k2} {
    variable plan
    if {abs($k2 - $k1) != 1} {
        fail "a channel bridge joins neighbouring columns, not $k1 and $k2"
    }
    set x1 [expr {min([xcol $k1], [xcol $k2]) - $plan(poly_half)}]
    set x2 [expr {max([xcol $k1], [xcol $k2]) + $plan(poly_half)}]
    rect poly $x1 [expr {$plan(t1_bottom) - $plan(pad_poly)}] \
              $x2 [expr {$plan(t1_top) + $plan(pad_poly)}]
}

# --------------------------------------------------------------------------
# Metal2
# --------------------------------------------------------------------------
# Metal2 closes what one channel of Metal1 cannot: the joins of a node
# that the diffusion visits twice, and the nets cn and sn.
proc bo::row_via_y {side} {
    variable plan
    return [expr {$side eq "n" ? $plan(m2_nmos_via) : $plan(m2_pmos_via)}]
}

proc bo::stripe_via {i side} {
    variable node
    variable plan
    lassign [stripe $i $side] sx1 sx2 sy1 sy2
    set y [row_via_y $side]
    set v [expr {$plan(via_size) / 2.0}]
    if {$y - $v - 0.045 < $sy1 - 1e-9 || $y + $v + 0.045 > $sy2 + 1e-9} {
        fail "node at x = $node($i,x) has no room for a Via1 on its $side stripe"
    }
    via_at $node($i,x) $y
}

proc bo::link {side ref1 ref2} {
    variable node
    variable plan
    set i1 [node_index $ref1]
    set i2 [node_index $ref2]
    if {$node($i1,$side) ne $node($i2,$side)} {
        fail "join of $ref1 and $ref2 links $node($i1,$side) to $node($i2,$side)"
    }
    stripe_via $i1 $side
    stripe_via $i2 $side
    set y  [row_via_y $side]
    set m  $plan(m2_half)
    set vr $plan(via_reach)
    rect metal2 [expr {min($node($i1,x), $node($i2,x)) - $vr}] [expr {$y - $m}] \
                [expr {max($node($i1,x), $node($i2,x)) + $vr}] [expr {$y + $m}]
}

# Links a node's NMOS and PMOS stripes in Metal2, with the vertical
# moved by shift (um) to keep clear of a neighbouring Via1.
proc bo::cross {ref {shift 0.0}} {
    variable node
    variable plan
    set i [node_index $ref]
    if {$node($i,n) ne $node($i,p)} {
        fail "node $ref joins $node($i,n) to $node($i,p)"
    }
    stripe_via $i n
    stripe_via $i p
    set x  [expr {$node($i,x) + $shift}]
    set m  $plan(m2_half)
    set vr $plan(via_reach)
    set yn [row_via_y n]
    set yp [row_via_y p]
    rect metal2 [expr {$x - $m}] [expr {$yn - $vr}] [expr {$x + $m}] [expr {$yp + $vr}]
    if {$shift != 0} {
        foreach y [list $yn $yp] {
            rect metal2 [expr {min($node($i,x), $x) - $vr}] [expr {$y - $m}] \
                        [expr {max($node($i,x), $x) + $m}] [expr {$y + $m}]
        }
    }
    return $x
}

proc bo::channel {x1 x2} {
    variable plan
    set m $plan(m2_half)
    set y $plan(m2_channel)
    rect metal2 [expr {min($x1, $x2)}] [expr {$y - $m}] [expr {max($x1, $x2)}] [expr {$y + $m}]
}

# An internal net: its node crosses in Metal2 and the channel carries it
# to the gate contacts of its columns.
proc bo::internal {ref cols {shift 0.0}} {
    variable plan
    set x  [cross $ref $shift]
    set xs [list [expr {$x - $plan(m2_half)}] [expr {$x + $plan(m2_half)}]]
    foreach k $cols {
        via_pad $k
        lappend xs [expr {[xcol $k] - $plan(via_reach)}] [expr {[xcol $k] + $plan(via_reach)}]
    }
    channel [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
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
