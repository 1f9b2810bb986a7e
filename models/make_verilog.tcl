# ==========================================================================
# make_verilog.tcl
# Verilog models with Liberty path delays
# ==========================================================================

# Usage: tclsh models/make_verilog.tcl LIBERTY OUTDIR [CELL ...]

source [file join [file dirname [file normalize [info script]]] functions.tcl]

namespace eval liberty {
    variable tokens
    variable position
    variable source
}

proc fail {message} {
    return -code error -errorcode {MAKE_VERILOG} $message
}

# ------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------
# A node is a list {kind name line args value children}, the kind being
# simple (name : value;), complex (name (args);) or group (name (args) {...}).

proc liberty::read {path} {
    variable tokens
    variable position
    variable source
    set source [file tail $path]

    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Comments and line continuations are blanked with spaces of the same
    # length, so token offsets still give the right line numbers.
    foreach range [lreverse [regexp -all -indices -inline {/\*.*?\*/} $text]] {
        lassign $range first last
        set blank [regsub -all {[^\n]} [string range $text $first $last] " "]
        set text [string replace $text $first $last $blank]
    }
    set text [regsub -all {\\(?=\r?\n)} $text " "]

    # Tokens
    set tokens {}
    set line 1
    set end 0
    set pattern {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+}
    foreach range [regexp -all -indices -inline $pattern $text] {
        lassign $range first last
        set gap [string range $text $end [expr {$first - 1}]]
        if {[string index [string trim $gap] 0] eq "\""} {
            fail "$source line $line: string without a closing quote"
        }
        if {[string trim $gap] ne ""} {
            fail "$source line $line: unexpected text '[string trim $gap]'"
        }
        incr line [regexp -all {\n} $gap]
        set token [string range $text $first $last]
        lappend tokens [list $token $line]
        incr line [regexp -all {\n} $token]
        set end [expr {$last + 1}]
    }
    set rest [string trim [string range $text $end end]]
    if {[string index $rest 0] eq "\""} {
        fail "$source line $line: string without a closing quote"
    }
    if {$rest ne ""} {
        fail "$source line $line: unexpected text '$rest'"
    }

    set position 0
    set library [liberty::statement]
    if {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] token line
        fail "$source line $line: text after the library group"
    }
    if {[lindex $library 0] ne "group" || [lindex $library 1] ne "library"} {
        fail "$source: the file does not hold a library group"
    }
    return $library
}

proc liberty::take {} {
    variable tokens
    variable position
    variable source
    if {$position >= [llength $tokens]} {
        fail "$source: the file ends inside a group"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc liberty::expect {wanted} {
    variable source
    lassign [liberty::take] token line
    if {$token ne $wanted} {
        fail "$source line $line: expected '$wanted', found '$token'"
    }
}

proc liberty::word {token line} {
    variable source
    if {$token in {( ) \{ \} : ; ,}} {
        fail "$source line $line: expected a name or value, found '$token'"
    }
    return [string trim $token \"]
}

proc liberty::statement {} {
    variable tokens
    variable position
    variable source
    lassign [liberty::take] token line
    set name [liberty::word $token $line]

    lassign [liberty::take] token next_line
    if {$token eq ":"} {
        lassign [liberty::take] token value_line
        set value [liberty::word $token $value_line]
        liberty::expect ";"
        return [list simple $name $line {} $value {}]
    }
    if {$token ne "("} {
        fail "$source line $next_line: expected ':' or '(' after $name, found '$token'"
    }

    # Arguments
    set args {}
    lassign [liberty::take] token arg_line
    while {$token ne ")"} {
        lappend args [liberty::word $token $arg_line]
        lassign [liberty::take] token arg_line
        if {$token eq ","} {
            lassign [liberty::take] token arg_line
        }
    }
    lassign [liberty::take] token end_line
    if {$token eq ";"} {
        return [list complex $name $line $args {} {}]
    }
    if {$token ne "\{"} {
        fail "$source line $end_line: expected ';' or '\{' after $name (...), found '$token'"
    }

    # Group body
    set children {}
    while {$position >= [llength $tokens] || [lindex $tokens $position 0] ne "\}"} {
        lappend children [liberty::statement]
    }
    incr position
    return [list group $name $line $args {} $children]
}

# Children of a group named name, optionally with a first argument
proc liberty::children {node name {argument *}} {
    set found {}
    foreach child [lindex $node 5] {
        if {[lindex $child 1] eq $name
                && [string match $argument [lindex $child 3 0]]} {
            lappend found $child
        }
    }
    return $found
}

# Value of a simple attribute, or the empty string when it is absent
proc liberty::attribute {node name} {
    foreach child [liberty::children $node $name] {
        if {[lindex $child 0] eq "simple"} {
            return [lindex $child 4]
        }
    }
    return ""
}

proc liberty::has {node name} {
    return [expr {[llength [liberty::children $node $name]] > 0}]
}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------
proc numbers {text where} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $item]} {
            fail "$where: value '$item' is not a number"
        }
        lappend result $item
    }
    return $result
}

# Value at the middle of index_1 and index_2
proc middle {table where} {
    foreach name {index_1 index_2 values} {
        set found [liberty::children $table $name]
        if {[llength $found] != 1} {
            fail "$where: [llength $found] $name entries, expected 1"
        }
        set entry($name) [lindex $found 0 3]
    }
    if {[llength $entry(index_1)] != 1 || [llength $entry(index_2)] != 1} {
        fail "$where: an index must be one quoted list"
    }
    set rows    [numbers [lindex $entry(index_1) 0] "$where index_1"]
    set columns [numbers [lindex $entry(index_2) 0] "$where index_2"]

    if {[llength $entry(values)] != [llength $rows]} {
        fail "$where: [llength $entry(values)] rows of values, index_1 has [llength $rows] points"
    }
    set table_values {}
    set row_number 0
    foreach row $entry(values) {
        set row_values [numbers $row "$where values"]
        if {[llength $row_values] != [llength $columns]} {
            fail "$where: row $row_number holds [llength $row_values] values, index_2 has [llength $columns] points"
        }
        lappend table_values $row_values
        incr row_number
    }

    foreach axis {index_1 index_2} points [list $rows $columns] {
        if {[llength $points] % 2 == 0} {
            fail "$where: $axis has [llength $points] points, so the table has no middle point"
        }
    }
    return [lindex $table_values [expr {[llength $rows] / 2}] [expr {[llength $columns] / 2}]]
}

# ------------------------------------------------------------------
# Paths of one cell
# ------------------------------------------------------------------
# One dict per timing group: output pin sense condition rise fall
proc cell_paths {library name cell} {
    set source $::liberty::source
    set found [liberty::children $library cell $name]
    if {[llength $found] == 0} {
        fail "cell $name is not in $source"
    }
    if {[llength $found] > 1} {
        fail "cell $name appears [llength $found] times in $source"
    }
    set node [lindex $found 0]
    set inputs  [dict get $cell inputs]
    set outputs [dict keys [dict get $cell outputs]]

    set paths {}
    foreach pin_node [liberty::children $node pin] {
        set output [lindex $pin_node 3 0]
        foreach timing [liberty::children $pin_node timing] {
            set where "$source line [lindex $timing 2] ($name pin $output)"
            if {$output ni $outputs} {
                fail "$where: pin $output holds a timing group but is not an output of $name in functions.tcl"
            }
            foreach required {related_pin timing_sense} {
                if {[liberty::attribute $timing $required] eq ""} {
                    fail "$where: timing group has no $required"
                }
            }
            set pin [liberty::attribute $timing related_pin]
            if {$pin ni $inputs} {
                fail "$where: related_pin $pin is not an input of $name in functions.tcl"
            }
            set sense [liberty::attribute $timing timing_sense]
            if {$sense ni {positive_unate negative_unate}} {
                fail "$where: timing_sense $sense has no single +=> or -=> path"
            }
            set type [liberty::attribute $timing timing_type]
            if {$type ni {"" combinational}} {
                fail "$where: timing_type $type is not combinational"
            }
            set condition ""
            if {[liberty::has $timing sdf_cond]} {
                set condition [liberty::attribute $timing sdf_cond]
                if {$condition eq ""} {
                    fail "$where: sdf_cond is empty"
                }
            }
            foreach table {cell_rise cell_fall} {
                set groups [liberty::children $timing $table]
                if {[llength $groups] == 0} {
                    fail "$where: timing group has no $table"
                }
                if {[llength $groups] > 1} {
                    fail "$where: timing group has [llength $groups] $table tables"
                }
                set delay($table) [middle [lindex $groups 0] "$source line [lindex $groups 0 2] ($name $pin to $output $table)"]
            }
            foreach path $paths {
                if {[dict get $path pin] eq $pin && [dict get $path output] eq $output
                        && [dict get $path condition] eq $condition} {
                    fail "$where: a second path from $pin to $output under the condition '$condition'"
                }
            }
            lappend paths [dict create output $output pin $pin sense $sense \
                condition $condition rise $delay(cell_rise) fall $delay(cell_fall)]
        }
    }

    foreach output $outputs {
        set count 0
        foreach path $paths {
            incr count [expr {[dict get $path output] eq $output}]
        }
        if {$count == 0} {
            fail "$source: output $output of $name has no timing group"
        }
    }
    return $paths
}

# ------------------------------------------------------------------
# Model text
# ------------------------------------------------------------------
proc pad {text width} {
    return [format "%-*s" $width $text]
}

proc model {name cell paths liberty_name} {
    set rule "// [string repeat = 74]"
    set lines [list $rule "// $name.v" \
        "// Generated by models/make_verilog.tcl from $liberty_name" $rule ""]
    lappend lines "`timescale 1ns/1ps" "`celldefine"
    lappend lines "module $name ([join [dict get $cell ports] {, }]);"

    # Declarations in port order
    foreach port [dict get $cell ports] {
        if {$port in [dict keys [dict get $cell outputs]]} {
            lappend lines "    output $port;"
        } elseif {$port in [dict get $cell inputs]} {
            lappend lines "    input  $port;"
        } else {
            fail "port $port of $name is neither an input nor an output in functions.tcl"
        }
    }
    lappend lines ""

    # Functions
    set width [tcl::mathfunc::max {*}[lmap output [dict keys [dict get $cell outputs]] {string length $output}]]
    foreach {output expression} [dict get $cell outputs] {
        lappend lines "    assign [pad $output $width] = $expression;"
    }
    lappend lines ""

    # Paths
    set prefixes {}
    set arcs {}
    foreach path $paths {
        set condition [dict get $path condition]
        set polarity [expr {[dict get $path sense] eq "positive_unate" ? "+=>" : "-=>"}]
        lappend prefixes [expr {$condition eq "" ? "" : "if ($condition) "}]
        lappend arcs "([dict get $path pin] $polarity [dict get $path output])"
    }
    set prefix_width [tcl::mathfunc::max 0 {*}[lmap prefix $prefixes {string length $prefix}]]
    set arc_width [tcl::mathfunc::max 0 {*}[lmap arc $arcs {string length $arc}]]

    # Delays are the middle points of cell_rise and cell_fall in ns
    lappend lines "    specify"
    foreach path $paths prefix $prefixes arc $arcs {
        set delays [format "(%.4f, %.4f)" [dict get $path rise] [dict get $path fall]]
        lappend lines "        [pad $prefix $prefix_width][pad $arc $arc_width] = $delays;"
    }
    lappend lines "    endspecify" "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
proc main {arguments} {
    if {[llength $arguments] < 2} {
        fail "usage: tclsh models/make_verilog.tcl LIBERTY OUTDIR \[CELL ...\]"
    }
    set cells [lassign $arguments liberty_path output_folder]
    if {![file isfile $liberty_path]} {
        fail "Liberty file $liberty_path is missing"
    }
    set library [liberty::read $liberty_path]
    if {[llength $cells] == 0} {
        set cells [lmap group [liberty::children $library cell] {lindex $group 3 0}]
    }

    # Every model is built before any is written, so a failure leaves no partial set.
    set models {}
    foreach name $cells {
        if {[catch {functions::cell $name} cell]} {
            fail $cell
        }
        set paths [cell_paths $library $name $cell]
        dict set models $name [model $name $cell $paths [file tail $liberty_path]]
    }

    file mkdir $output_folder
    dict for {name text} $models {
        set channel [open [file join $output_folder $name.v] w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
    }
}

if {[catch {main $argv} message options]} {
    if {[dict get $options -errorcode] eq "MAKE_VERILOG"} {
        puts stderr "make_verilog: $message"
    } else {
        puts stderr "make_verilog: [dict get $options -errorinfo]"
    }
    exit 1
}
