# ==========================================================================
# results.tcl
# Values printed by the characterisation runs
# ==========================================================================

namespace eval results {}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------
# Returns a dict TAG -> dict KEY -> value. Every printed line must be
# "m TAG KEY NUMBER"; a measure that failed prints an empty value,
# which fails here, as does any ngspice error line or a run that did
# not reach its last line.
proc results::read {path} {
    if {![file readable $path]} {
        error "results: $path is missing; its ngspice run did not finish"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set values {}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*Error\M} $line] || [regexp {failed!\s*$} $line]} {
            error "results: $path line $number: [string trim $line]"
        }
        if {![string match "m *" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {m end}} {
            set ended 1
            continue
        }
        if {[llength $fields] != 4 || ![numbers::finite [lindex $fields 3]]} {
            error "results: $path line $number: cannot read '[string trim $line]'"
        }
        lassign $fields - tag key value
        if {[dict exists $values $tag $key]} {
            error "results: $path line $number: $tag $key is printed twice"
        }
        dict set values $tag $key $value
    }
    if {!$ended} {
        error "results: $path stops before its last line"
    }
    return $values
}

proc results::value {values tag key path} {
    if {![dict exists $values $tag $key]} {
        error "results: $path has no $key at $tag"
    }
    return [dict get $values $tag $key]
}
