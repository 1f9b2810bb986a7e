# ==========================================================================
# place.tcl
# Cell frame and generator device rows
# ==========================================================================

namespace eval bo {
    variable cell    ""
    variable width   0
    variable widths
    variable column
    variable node
    variable columns 0
    variable nodes   0
    variable devices
    variable pads    {}
}

# --------------------------------------------------------------------------
# Painting in um
# --------------------------------------------------------------------------
proc bo::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# --------------------------------------------------------------------------
# Device widths of the cell, by schematic device name
# --------------------------------------------------------------------------
proc bo::widths {table} {
    variable widths
    variable grid
    array unset widths
    foreach {name value} $table {
        if {![string is double -strict $value] || $value <= 0} {
            fail "width of $name is not a positive number: $value"
        }
        if {abs($value / 0.01 - round($value / 0.01)) > 1e-6} {
            fail "width of $name ($value) is not on the 0.01 um grid"
        }
        set widths($name) $value
    }
}

proc bo::width_of {name} {
    variable widths
    if {![info exists widths($name)]} {
        fail "no width given for device $name"
    }
    return $widths($name)
}

# --------------------------------------------------------------------------
# Cell frame: rails, tap strips, NWell band, pSD hints and boundary
# --------------------------------------------------------------------------
proc bo::check_sites {sites} {
    if {![string is integer -strict $sites] || $sites < 1} {
        fail "cell width of $sites sites is not a whole number of sites"
    }
}

proc bo::frame {} {
    variable t
    variable width
    set w  $width
    set h  $t(cell_height)
    set rw [expr {$t(rail_width) / 2.0}]

    # Rails
    rect metal1 0 [expr {-$rw}] $w $rw
    rect metal1 0 [expr {$h - $rw}] $w [expr {$h + $rw}]

    # Tap strips, one cut per site on the kit's pitch
    rect psubdiff 0 $t(tap_vss_bottom) $w $t(tap_vss_top)
    rect nsubdiff 0 $t(tap_vdd_bottom) $w $t(tap_vdd_top)
    set half [expr {$t(tap_cut_size) / 2.0}]
    for {set x $t(tap_cut_offset)} {$x + $t(tap_cut_size) <= $w + 1e-9} \
            {set x [expr {$x + $t(tap_cut_pitch)}]} {
        set x2 [expr {$x + $t(tap_cut_size)}]
        rect psubdiffcont $x [expr {-$half}] $x2 $half
        rect nsubdiffcont $x [expr {$h - $half}] $x2 [expr {$h + $half}]
    }

    # NWell band
    set ov $t(nwell_overhang)
    rect nwell [expr {-$ov}] $t(nwell_bottom) [expr {$w + $ov}] $t(nwell_top)

    # pSD bands and boundary, written exactly as given
    set reach 0.07
    set x1 [fmt [expr {-$reach}]]
    set x2 [fmt [expr {$w + $reach}]]
    property MASKHINTS_PSD [join [list \
        $x1 [fmt $t(psd_tap_bottom)]  $x2 [fmt $t(psd_tap_top)] \
        $x1 [fmt $t(psd_pmos_bottom)] $x2 [fmt $t(psd_pmos_top)]]]
    property FIXED_BBOX "0 0 [fmt $w] [fmt $h]"
}

# --------------------------------------------------------------------------
# Generator devices
# --------------------------------------------------------------------------
# Each device is drawn without gate contacts or vias; the cell draws its
# own poly contacts in the channel and on the outer tracks.
proc bo::device_cell {kind w} {
    variable devices
    set key $kind/$w
    if {[info exists devices($key)]} {
        return $devices($key)
    }
    switch -- $kind {
        n {set generator sg13g2::sg13_lv_nmos}
        p {set generator sg13g2::sg13_lv_pmos}
        default {fail "unknown device kind $kind"}
    }
    set name [magic::gencell_makecell $generator w $w l 0.13 m 1 nf 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doverlap 1]
    if {$name eq ""} {
        fail "the generator made no $kind device of width $w"
    }
    set devices($key) $name
    return $name
}

proc bo::place_device {kind w xc} {
    variable plan
    variable t
    variable cell
    set bottom_tap $t(tap_vss_top)
    set top_tap    $t(tap_vdd_bottom)
    if {$kind eq "n"} {
        set activ_bottom $plan(nmos_bottom)
        set activ_top    [expr {$plan(nmos_bottom) + $w}]
        if {$activ_bottom < $bottom_tap} {
            fail "NMOS of width $w at x = $xc overlaps the VSS tap strip"
        }
        if {$activ_top > $plan(nmos_high) + 1e-9} {
            fail "NMOS of width $w at x = $xc reaches above $plan(nmos_high) (NW.d)"
        }
    } else {
        set activ_top    $plan(pmos_top)
        set activ_bottom [expr {$plan(pmos_top) - $w}]
        if {$activ_top > $top_tap} {
            fail "PMOS of width $w at x = $xc overlaps the VDD tap strip"
        }
        if {$activ_bottom < $plan(pmos_low) - 1e-9} {
            fail "PMOS of width $w at x = $xc reaches below $plan(pmos_low) (pSD.i)"
        }
    }
    # The generator draws each device around its gate centre.
    set name [device_cell $kind $w]
    load $cell
    set y [expr {($activ_bottom + $activ_top) / 2.0}]
    getcell $name child 0 0 parent [fmt $xc]um [fmt $y]um
    return [list [fmt $activ_bottom] [fmt $activ_top]]
}

# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------
# A row is a list of segments. A segment alternates diffusion nodes and
# columns: {CO/CO {MN13 MP13 cn} VSS/VDD {MN1 MP1 B} x1/p1 ...}. A node
# names its NMOS and PMOS nets; a column names its NMOS and PMOS devices
# and their gate net. Neighbours in a segment share one diffusion
# contact, and segments are one pitch apart.
proc bo::cell {name sites x0 segments {modes {}}} {
    variable cell
    variable width
    variable plan
    variable t
    variable column
    variable node
    variable columns
    variable nodes
    variable pads
    variable devices
    variable jumpers

    check_sites $sites
    set cell    $name
    set width   [expr {$sites * $t(site_width)}]
    set columns 0
    set nodes   0
    set pads    {}
    set jumpers {}
    array unset column
    array unset node
    array unset devices

    # Devices first, so that the generator leaves the edit cell alone
    foreach segment $segments {
        foreach {n c} [lrange $segment 0 end] {
            if {[llength $c] == 3} {
                device_cell n [width_of [lindex $c 0]]
                device_cell p [width_of [lindex $c 1]]
            }
        }
    }
    load $cell
    box values 0 0 0 0
    frame

    set x $x0
    set first 1
    foreach segment $segments {
        if {[llength $segment] % 2 != 1} {
            fail "segment does not start and end with a node: $segment"
        }
        if {!$first} {
            set x [expr {$x + $plan(pitch)}]
        }
        set first 0
        set previous ""
        foreach item $segment {
            if {[llength $item] == 1} {
                lassign [split $item /] nnet pnet
                if {$pnet eq ""} {
                    fail "node $item names no PMOS net"
                }
                incr nodes
                set node($nodes,x) [fmt $x]
                set node($nodes,n) $nnet
                set node($nodes,p) $pnet
                set node($nodes,cols) {}
                if {$previous ne ""} {
                    set column($previous,r) $nodes
                    lappend node($nodes,cols) $previous
                }
                set previous_node $nodes
            } elseif {[llength $item] == 3} {
                lassign $item ndev pdev gate
                incr columns
                set k $columns
                set xc [fmt [expr {$x + $plan(pitch) / 2.0}]]
                set column($k,x)    $xc
                set column($k,gate) $gate
                set column($k,n)    $ndev
                set column($k,p)    $pdev
                set column($k,l)    $previous_node
                lappend node($previous_node,cols) $k
                lassign [place_device n [width_of $ndev] $xc] column($k,nbot) column($k,ntop)
                lassign [place_device p [width_of $pdev] $xc] column($k,pbot) column($k,ptop)
                set x [expr {$x + $plan(pitch)}]
                set previous $k
            } else {
                fail "cannot read row item {$item}"
            }
        }
    }

    # Content must stay inside the cell
    # Activ keeps half the Activ space (Act.b) from each side.
    set reach [expr {$plan(contact) / 2.0 + $plan(diff_enclosure)}]
    set left  [expr {$node(1,x) - $reach}]
    set right [expr {$node($nodes,x) + $reach}]
    if {$left < 0.105 - 1e-9 || $right > $width - 0.105 + 1e-9} {
        fail "rows span $left to $right um, outside the $width um cell"
    }

    # Gate columns cross the channel
    foreach k [lsort -integer [column_list]] {
        set xc $column($k,x)
        rect poly [expr {$xc - $plan(poly_half)}] $column($k,ntop) \
                  [expr {$xc + $plan(poly_half)}] $column($k,pbot)
    }

    contacts $modes
}

# --------------------------------------------------------------------------
# Diffusion contacts
# --------------------------------------------------------------------------
# The generator contacts every source and drain over the device width.
# A node may keep only the cut nearest the rail or the channel, or none,
# so that Metal1 can pass over the rest of its diffusion. The devices
# are flattened first and the cuts given up are painted back as
# diffusion, before any wire is drawn.
proc bo::contacts {modes} {
    variable cell
    variable node
    variable nodes
    if {[llength $modes] % 3 != 0} {
        fail "contact modes are read as node, side and mode: {$modes}"
    }
    foreach {ref side mode} $modes {
        if {$side ni {n p}} {
            fail "contact side $side is neither n nor p"
        }
        if {$mode ni {full low high none}} {
            fail "contact mode $mode is not full, low, high or none"
        }
        set node([node_index $ref],$side,mode) $mode
    }

    set flat ${cell}_flat
    load $cell
    select top cell
    flatten -nolabels $flat
    load $flat
    cellname delete $cell
    cellname rename $flat $cell
    load $cell
    select top cell
    edit

    for {set i 1} {$i <= $nodes} {incr i} {
        foreach side {n p} {
            if {[mode $i $side] ne "full"} {
                carve $i $side
            }
        }
    }
}

proc bo::mode {i side} {
    variable node
    if {[info exists node($i,$side,mode)]} {
        return $node($i,$side,mode)
    }
    return full
}

# Cut range (y1 y2) that a node keeps on one side, empty for none
proc bo::contact_range {i side} {
    variable plan
    lassign [stripe $i $side] - - y1 y2
    set c $plan(contact)
    switch -- [mode $i $side] {
        full {return [list $y1 $y2]}
        low  {return [list $y1 [expr {$y1 + $c}]]}
        high {return [list [expr {$y2 - $c}] $y2]}
        none {return {}}
    }
}

proc bo::carve {i side} {
    variable node
    variable plan
    lassign [stripe $i $side] - - y1 y2
    set keep [contact_range $i $side]
    set x  $node($i,x)
    set h  [expr {$plan(contact) / 2.0}]
    if {$side eq "n"} {
        set cut ndiffc
        set diffusion ndiff
    } else {
        set cut pdiffc
        set diffusion pdiff
    }
    if {$keep eq ""} {
        set pieces [list $y1 $y2]
    } else {
        lassign $keep k1 k2
        set pieces {}
        if {$k1 > $y1 + 1e-9} {lappend pieces $y1 $k1}
        if {$k2 < $y2 - 1e-9} {lappend pieces $k2 $y2}
    }
    # The generator's Metal1 over the cut is as wide as a via landing.
    set m $plan(via_reach)
    foreach {a b} $pieces {
        box values [fmt [expr {$x - $h}]]um [fmt $a]um [fmt [expr {$x + $h}]]um [fmt $b]um
        erase $cut
        paint $diffusion
        box values [fmt [expr {$x - $m}]]um [fmt $a]um [fmt [expr {$x + $m}]]um [fmt $b]um
        erase metal1
    }
}

proc bo::column_list {} {
    variable columns
    set result {}
    for {set k 1} {$k <= $columns} {incr k} {
        lappend result $k
    }
    return $result
}

# --------------------------------------------------------------------------
# Geometry lookups
# --------------------------------------------------------------------------
proc bo::xcol {k} {
    variable column
    if {![info exists column($k,x)]} {
        fail "no column $k"
    }
    return $column($k,x)
}

# A node is named by its column: "3>" is right of column 3, "<7" left of 7.
proc bo::node_index {ref} {
    variable column
    if {[regexp {^([0-9]+)>$} $ref -> k]} {
        set side r
    } elseif {[regexp {^<([0-9]+)$} $ref -> k]} {
        set side l
    } else {
        fail "cannot read node reference $ref"
    }
    if {![info exists column($k,$side)]} {
        fail "no node $ref"
    }
    return $column($k,$side)
}

proc bo::xnode {ref} {
    variable node
    return $node([node_index $ref],x)
}

# NMOS and PMOS contact stripes of a node: x1 x2 y1 y2
proc bo::stripe {i side} {
    variable node
    variable column
    variable plan
    set x  $node($i,x)
    set r  $plan(contact_reach)
    set e  $plan(diff_enclosure)
    set nb 99.0
    set nt 99.0
    set pb -99.0
    set pt -99.0
    foreach k $node($i,cols) {
        set nb [expr {min($nb, $column($k,nbot))}]
        set nt [expr {min($nt, $column($k,ntop))}]
        set pb [expr {max($pb, $column($k,pbot))}]
        set pt [expr {max($pt, $column($k,ptop))}]
    }
    if {$side eq "n"} {
        return [list [expr {$x - $r}] [expr {$x + $r}] \
                     [expr {$nb + $e}] [expr {$nt - $e}]]
    }
    return [list [expr {$x - $r}] [expr {$x + $r}] \
                 [expr {$pb + $e}] [expr {$pt - $e}]]
}
