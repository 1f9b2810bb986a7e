# ==========================================================================
# functions.tcl
# Port order and output functions of each cell
# ==========================================================================

# Expressions use the Verilog operators ! & | ^ and parentheses on the
# pin names. The port order is that of the schematic, supplies left out.
# Cells with a published truth table take their functions from
# build/models/cell_functions.tcl, which models/tables.tcl derives from
# the table (make models). The cells below have no published table, so
# their functions are written here.

namespace eval functions {
    variable written {
        bo_maj3_1 {
            ports   {X A B C}
            inputs  {A B C}
            outputs {
                X  {(A & B) | (A & C) | (B & C)}
            }
        }
        bo_ha_1 {
            ports   {CO S A B}
            inputs  {A B}
            outputs {
                S  {A ^ B}
                CO {A & B}
            }
        }
        bo_cmp42_1 {
            ports   {CO C S X1 X2 X3 X4 CI}
            inputs  {X1 X2 X3 X4 CI}
            outputs {
                S  {X1 ^ X2 ^ X3 ^ X4 ^ CI}
                C  {((X1 ^ X2 ^ X3) & X4) | ((X1 ^ X2 ^ X3) & CI) | (X4 & CI)}
                CO {(X1 & X2) | (X1 & X3) | (X2 & X3)}
            }
        }
    }

    variable derived_file [file join [file dirname [file dirname [file normalize [info script]]]] \
                               build models cell_functions.tcl]
    if {![file readable $derived_file]} {
        error "functions: $derived_file is missing; make models writes it"
    }
    source $derived_file

    variable cells $written
    dict for {name cell} $derived {
        if {[dict exists $cells $name]} {
            error "functions: $name is both written and derived"
        }
        dict set cells $name $cell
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
        error "functions: no cell $name in models/functions.tcl or the derived functions"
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
