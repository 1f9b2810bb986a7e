# ==========================================================================
# choose.tcl
# Slowest side state and shared event energy
# ==========================================================================

namespace eval choose {}

# ------------------------------------------------------------------
# Slowest side state
# ------------------------------------------------------------------
# candidates is a list of {state value} pairs. The state with the
# greatest value is returned; of equal values the first is kept.
proc choose::slowest {candidates} {
    if {[llength $candidates] == 0} {
        error "choose: no side state to choose from"
    }
    set best ""
    set best_value ""
    foreach candidate $candidates {
        if {[llength $candidate] != 2} {
            error "choose: '$candidate' is not a state and a value"
        }
        lassign $candidate state value
        if {![numbers::finite $value]} {
            error "choose: state $state has no delay ('$value')"
        }
        if {$best_value eq "" || $value > $best_value} {
            set best $state
            set best_value $value
        }
    }
    return $best
}

# ------------------------------------------------------------------
# Energy of one input edge
# ------------------------------------------------------------------
# supply and leakage are the energies drawn from VDD over the edge's
# window and by leakage over the same time; loads holds, for every
# output that switches, the energy the supply put into its load (zero
# for a falling output). What is left is spent inside the cell, and it
# is divided equally among the switching outputs' groups, so that a
# power tool that adds every switching output's internal energy counts
# the event once.
proc choose::event_shares {supply leakage loads} {
    if {[dict size $loads] == 0} {
        error "choose: an event with no switching output has no group to share"
    }
    set inner [expr {$supply - $leakage}]
    dict for {output energy} $loads {
        if {![numbers::finite $energy] || $energy < 0} {
            error "choose: load energy of $output is '$energy'"
        }
        set inner [expr {$inner - $energy}]
    }
    set share [expr {$inner / [dict size $loads]}]
    set shares {}
    dict for {output energy} $loads {
        dict set shares $output $share
    }
    return $shares
}

# ------------------------------------------------------------------
# States that cannot share one table
# ------------------------------------------------------------------
# rows is a list of {state delay slew} at one point. Two states whose
# delays lie within tie_share of each other can swap order with the
# history of the inner nodes, so one table serves both only if their
# slews agree to within slew_share or slew_least. Returns the states
# that conflict with the slowest, empty when one table serves all.
proc choose::conflicts {rows tie_share slew_share slew_least} {
    set slowest [choose::slowest [lmap row $rows {lrange $row 0 1}]]
    foreach row $rows {
        lassign $row state delay slew
        if {![numbers::finite $slew]} {
            error "choose: state $state has no slew ('$slew')"
        }
        if {$state eq $slowest} {
            set top_delay $delay
            set top_slew $slew
        }
    }
    set result {}
    foreach row $rows {
        lassign $row state delay slew
        if {$state eq $slowest} {
            continue
        }
        if {$top_delay - $delay > $tie_share * $top_delay} {
            continue
        }
        set allowed [expr {max($slew_least, $slew_share * min($slew, $top_slew))}]
        if {abs($slew - $top_slew) > $allowed} {
            lappend result $state
        }
    }
    return $result
}
