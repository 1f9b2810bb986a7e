# ==========================================================================
# finish.tcl
# Pins, flattening and the written views
# ==========================================================================

namespace eval bo {
    variable pins {}
}

# Declares a pin: name, direction, use and the Metal1 rectangle (um) that
# carries its label. The label covers the whole pin shape.
proc bo::pin {name direction use rect} {
    variable pins
    if {[llength $rect] != 4} {
        fail "pin $name needs a rectangle, not {$rect}"
    }
    lappend pins [list $name $direction $use $rect]
}

proc bo::rail_pins {} {
    variable t
    variable width
    set h  $t(cell_height)
    set rw [expr {$t(rail_width) / 2.0}]
    pin VDD inout power  [list 0 [expr {$h - $rw}] $width [expr {$h + $rw}]]
    pin VSS inout ground [list 0 [expr {-$rw}] $width $rw]
}

# Port order follows the schematic's subcircuit line.
proc bo::finish {build order} {
    variable cell
    variable pins
    variable width
    variable t

    stripes
    rails

    set names {}
    foreach p $pins {lappend names [lindex $p 0]}
    foreach name $order {
        if {[lsearch -exact $names $name] < 0} {
            fail "port $name of the schematic has no pin"
        }
    }
    foreach name $names {
        if {[lsearch -exact $order $name] < 0} {
            fail "pin $name is not a port of the schematic"
        }
    }

    # Flatten the generator devices into the cell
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

    set h $t(cell_height)
    set x1 -0.07
    set x2 [fmt [expr {$width + 0.07}]]
    property MASKHINTS_PSD [join [list \
        $x1 [fmt $t(psd_tap_bottom)]  $x2 [fmt $t(psd_tap_top)] \
        $x1 [fmt $t(psd_pmos_bottom)] $x2 [fmt $t(psd_pmos_top)]]]
    property FIXED_BBOX "0 0 [fmt $width] [fmt $h]"
    property LEFclass    CORE
    property LEFsite     CoreSite
    property LEFsymmetry "X Y"

    # Labels and ports
    foreach p $pins {
        lassign $p name direction use rect
        lassign $rect rx1 ry1 rx2 ry2
        box values [fmt $rx1]um [fmt $ry1]um [fmt $rx2]um [fmt $ry2]um
        label $name c metal1
        set index [expr {[lsearch -exact $order $name] + 1}]
        port make $index
        port class $direction
        port use $use
    }

    # Views
    foreach folder {mag gds lef} {
        file mkdir [file join $build $folder]
    }
    # A path given to save would become the cell's name.
    set here [pwd]
    cd [file join $build mag]
    save $cell
    cd $here
    gds write [file join $build gds $cell.gds]
    lef write [file join $build lef $cell.lef] -nomaster
}
