# ==========================================================================
# corners.tcl
# Corner list from the locked limits file
# ==========================================================================

namespace eval corners {
    variable limits_file signoff/bo_stdcell.limits.toml
}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------
# The limits file is TOML, but only its [[corner]] tables are read here.
# Each key is one line of the form key = "text" or key = number.
proc corners::read {{path ""}} {
    variable limits_file
    if {$path eq ""} {
        set path $limits_file
    }
    if {![file readable $path]} {
        error "corners: cannot read $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set result {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {$text eq ""} {
            continue
        }
        if {[string match {\[*} $text]} {
            if {$inside} {
                lappend result [corners::finish $current $path]
            }
            set inside [expr {$text eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^([a-z_]+)\s*=\s*"([^"]*)"$} $text -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^([a-z_]+)\s*=\s*(-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)$} $text -> key value]} {
            dict set current $key $value
        } else {
            error "corners: $path line $number: cannot read '$text'"
        }
    }
    if {$inside} {
        lappend result [corners::finish $current $path]
    }
    if {[llength $result] == 0} {
        error "corners: $path holds no \[\[corner\]\]"
    }
    return $result
}

proc corners::finish {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corners: a corner in $path has no $key"
        }
    }
    foreach key {res cap hbt} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        }
    }
    return $corner
}

proc corners::get {name {path ""}} {
    foreach corner [corners::read $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "corners: no corner named $name"
}

# ------------------------------------------------------------------
# Model sections
# ------------------------------------------------------------------
# The same sections as signoff's decks for a corner: both MOS libraries
# at the process, resistors, capacitors and HBTs at their own corner,
# diodes at the process, and the bond pad.
proc corners::model_lines {corner pdk_root} {
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    if {$process ni {tt ss ff}} {
        error "corners: no diode section for process '$process'"
    }
    set lines {}
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".lib $models/cornerRES.lib res_[dict get $corner res]"
    lappend lines ".lib $models/cornerCAP.lib cap_[dict get $corner cap]"
    lappend lines ".lib $models/cornerHBT.lib hbt_[dict get $corner hbt]"
    lappend lines ".lib $models/cornerDIO.lib dio_$process"
    lappend lines ".include $models/sg13g2_bondpad.lib"
    return $lines
}
