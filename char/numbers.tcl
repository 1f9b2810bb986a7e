# ==========================================================================
# numbers.tcl
# Finite decimal numbers
# ==========================================================================

namespace eval numbers {}

# string is double accepts nan and inf, which ngspice can print and which
# must never reach a table.
proc numbers::finite {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [string trim $value]]
}
