# ==========================================================================
# arcs.tcl
# Timing groups, side states and conditions
# ==========================================================================

namespace eval arcs {}

# ------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------
# Every assignment of the inputs other than pin, the first of them
# taken as the most significant bit.
proc arcs::side_states {inputs pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set count [llength $others]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set bit 0} {$bit < $count} {incr bit} {
            set value [expr {($code >> ($count - 1 - $bit)) & 1}]
            dict set state [lindex $others $bit] $value
        }
        lappend states $state
    }
    return $states
}

# Short name of a state, used in folder names (B0_CI1)
proc arcs::state_name {state} {
    set parts {}
    dict for {pin value} $state {
        lappend parts $pin$value
    }
    return [join $parts _]
}

proc arcs::all_states {inputs} {
    set states {}
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        set state {}
        set count [llength $inputs]
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set state [lindex $inputs $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend states $state
    }
    return $states
}

# ------------------------------------------------------------------
# Output response to one input
# ------------------------------------------------------------------
# For a state, the outputs that follow pin and the sense of each:
# a dict output -> positive_unate or negative_unate.
proc arcs::response {cell pin state} {
    set result {}
    foreach {output expression} [dict get $cell outputs] {
        set low  [functions::evaluate $expression [dict merge $state [list $pin 0]]]
        set high [functions::evaluate $expression [dict merge $state [list $pin 1]]]
        if {$low != $high} {
            dict set result $output [expr {$high ? "positive_unate" : "negative_unate"}]
        }
    }
    return $result
}

# ------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------
# One group per output, input and sense. Each holds its side states in
# the order of arcs::side_states.
proc arcs::groups {cell} {
    set groups {}
    foreach {output expression} [dict get $cell outputs] {
        foreach pin [dict get $cell inputs] {
            foreach sense {positive_unate negative_unate} {
                set states {}
                foreach state [arcs::side_states [dict get $cell inputs] $pin] {
                    set response [arcs::response $cell $pin $state]
                    if {[dict exists $response $output]
                            && [dict get $response $output] eq $sense} {
                        lappend states $state
                    }
                }
                if {[llength $states] == 0} {
                    continue
                }
                set all [llength [arcs::side_states [dict get $cell inputs] $pin]]
                lappend groups [dict create \
                    output $output pin $pin sense $sense states $states \
                    when [arcs::when $states $all] \
                    sdf_cond [arcs::sdf_cond $states $all]]
            }
        }
    }
    return $groups
}

# Liberty condition over the states, empty when every state is covered
proc arcs::when {states all} {
    if {[llength $states] == $all} {
        return ""
    }
    set terms {}
    foreach state $states {
        lappend terms [arcs::literals $state]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return "([join $terms )|(])"
}

proc arcs::literals {state} {
    set literals {}
    dict for {pin value} $state {
        lappend literals [expr {$value ? $pin : "!$pin"}]
    }
    return [join $literals &]
}

# Verilog and SDF condition; the specify block uses the same text
proc arcs::sdf_cond {states all} {
    if {[llength $states] == $all} {
        return ""
    }
    set terms {}
    foreach state $states {
        set parts {}
        dict for {pin value} $state {
            lappend parts "$pin == 1'b$value"
        }
        lappend terms [join $parts " && "]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return "([join $terms ") || ("])"
}

# Output edge for an input edge in a sense
proc arcs::output_edge {sense input_edge} {
    if {$sense eq "positive_unate"} {
        return $input_edge
    }
    return [expr {$input_edge eq "rise" ? "fall" : "rise"}]
}
