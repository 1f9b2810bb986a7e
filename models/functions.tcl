# ==========================================================================
# functions.tcl
# Port order and output functions of each cell
# ==========================================================================

# Expressions use the Verilog operators ! & | ^ and parentheses on the
# pin names. The port order is that of the schematic, supplies left out.
# The approximate cells take their functions from the published tables
# once models/tables.tcl exists; these two are exact.

namespace eval functions {
    variable cells {
        bo_fa_1 {
            ports   {CO S A B CI}
            inputs  {A B CI}
            outputs {
                S  {A ^ B ^ CI}
                CO {(A & B) | (A & CI) | (B & CI)}
            }
        }
        bo_maj3_1 {
            ports   {X A B C}
            inputs  {A B C}
            outputs {
                X  {(A & B) | (A & C) | (B & C)}
            }
        }
    }
}

# ------------------------------------------------------------------
# Access
# ------------------------------------------------------------------
proc functions::names {} {
    variable cells
    return [dict keys $cells]
}

proc functions::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "functions: no cell $name in models/functions.tcl"
    }
    return [dict get $cells $name]
}

# Value of an output for a dict of input values (0 or 1)
proc functions::evaluate {expression values} {
    set tcl_form [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {$v(&)}]
    dict for {pin value} $values {
        set v($pin) $value
    }
    if {[catch {expr $tcl_form} result]} {
        error "functions: cannot evaluate '$expression': $result"
    }
    return [expr {$result ? 1 : 0}]
}

# Liberty form: & becomes *, | becomes +
proc functions::liberty {expression} {
    return "([string map {{ & } * {&} * { | } + {|} + { ^ } ^} $expression])"
}
