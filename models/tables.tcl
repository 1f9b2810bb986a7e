#!/usr/bin/env tclsh
# ==========================================================================
# tables.tcl
# Published truth tables, derived functions and error figures
# ==========================================================================

# Usage: tclsh models/tables.tcl ?-fixtures DIR? ?-reading FILE?
#            ?-statements FILE? ?-out DIR? ?-doc FILE?

package require csv

namespace eval tables {
    variable options [dict create \
        -fixtures   tests/fixtures/published \
        -reading    models/table4_reading.csv \
        -statements models/text_reading.csv \
        -out        build/models \
        -doc        build/doc/error_figures.rst]

    # Truth tables of the comparative analysis. A column is an input and
    # its pin, an output of a design, or a design's published error
    # distance. Table 3 heads two of its columns InAX2 and InAX3, which
    # are read as InXA2 and InXA3.
    variable truth_tables {
        1 {
            file    analysis_table1.txt
            caption {Table 1 Truth table for the conventional MA and its Approximations 1-4 [9]}
            heading {
                {Inputs {} {} {Accurate outputs} {} {Appropriate outputs} {} {} {} {} {}}
                {A B Cin Sum Cout Sum1 Cout1 Sum2 Cout2 Sum3 Cout3}
            }
            columns {
                {input A} {input B} {input CI}
                {output Exact1 S} {output Exact1 CO}
                {output AMA1 S} {output AMA1 CO}
                {output AMA2 S} {output AMA2 CO}
                {output AMA3 S} {output AMA3 CO}
            }
            marks 1
        }
        2 {
            file    analysis_table2.txt
            caption {Table 2 Truth table and the error distance of AXAs [10]}
            heading {
                {X Y Cin {Accurate adder} {} AXA1 {} {} AXA2 {} {} AXA3 {} {}}
                {{} {} {} Cout Sum Cout Sum ED Cout Sum ED Cout Sum ED}
            }
            columns {
                {input A} {input B} {input CI}
                {output Exact2 CO} {output Exact2 S}
                {output AXA1 CO} {output AXA1 S} {distance AXA1}
                {output AXA2 CO} {output AXA2 S} {distance AXA2}
                {output AXA3 CO} {output AXA3 S} {distance AXA3}
            }
            marks 0
        }
        3 {
            file    analysis_table3.txt
            caption {Table 3 Truth table of the inexact adder cells compared with exact adder cell}
            heading {
                {Inputs {} {} {Exact Outputs} {} {Proposed Inexact Adder Cells} {} {} {} {} {}}
                {X Y Cin Sum Cout InXA1 {} InAX2 {} InAX3 {}}
                {{} {} {} {} {} Sum Cout Sum Cout Sum Cout}
            }
            columns {
                {input A} {input B} {input CI}
                {output Exact3 S} {output Exact3 CO}
                {output InXA1 S} {output InXA1 CO}
                {output InXA2 S} {output InXA2 CO}
                {output InXA3 S} {output InXA3 CO}
            }
            marks 1
        }
    }

    # Designs with a published truth table, in the order of the figures
    variable designs {
        AMA1       {table 1 reference Exact1 title {approximation 1 of the mirror adder}}
        AMA2       {table 1 reference Exact1 title {approximation 2 of the mirror adder}}
        AMA3       {table 1 reference Exact1 title {approximation 3 of the mirror adder}}
        AXA1       {table 2 reference Exact2 title {approximate XOR-based adder 1}}
        AXA2       {table 2 reference Exact2 title {approximate XNOR-based adder 2}}
        AXA3       {table 2 reference Exact2 title {approximate XNOR-based adder 3}}
        InXA1      {table 3 reference Exact3 title {first inexact adder cell}}
        InXA2      {table 3 reference Exact3 title {second inexact adder cell}}
        InXA3      {table 3 reference Exact3 title {third inexact adder cell}}
        Compressor {table compressor reference exact title {approximate 4:2 compressor}}
    }

    # Cells whose functions come from a published column
    variable cells {
        bo_fa_1       {design Exact1     ports {CO S A B CI}       inputs {A B CI}}
        bo_fa_ama1_1  {design AMA1       ports {CO S A B CI}       inputs {A B CI}}
        bo_fa_ama2_1  {design AMA2       ports {CO S A B CI}       inputs {A B CI}}
        bo_fa_ama3_1  {design AMA3       ports {CO S A B CI}       inputs {A B CI}}
        bo_fa_inxa3_1 {design InXA3      ports {CO S A B CI}       inputs {A B CI}}
        bo_cmp42a_1   {design Compressor ports {CO S X1 X2 X3 X4} inputs {X1 X2 X3 X4}}
    }

    # Compressor paper, Section 3, Table 1: X4 to X1, Carry and Sum
    variable compressor {
        file    compressor_table1.txt
        heading {X4 X3 X2 X1 Carry Sum}
        columns {{input X4} {input X3} {input X2} {input X1} {output Compressor CO} {output Compressor S}}
    }

    variable metrics {
        sum_errors           {Erroneous sum values}
        carry_errors         {Erroneous carry values}
        total_error_distance {Total error distance}
    }

    # Disagreements found while reading, printed and listed in the document
    variable notes {}
}

proc tables::fail {message} {
    return -code error -errorcode {TABLES} "tables: $message"
}

proc tables::note {message} {
    variable notes
    lappend notes $message
    puts "tables: $message"
}

# ------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------
# Lines of a fixture as {number text}, without the copy header
proc tables::fixture_lines {path} {
    if {![file isfile $path]} {
        fail "fixture $path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    set result {}
    set number 0
    set header 1
    foreach line [split $text \n] {
        incr number
        if {$header && [string match {#*} $line]} {
            continue
        }
        set header 0
        lappend result [list $number $line]
    }
    return $result
}

proc tables::is_bit {text} {
    return [expr {$text eq "0" || $text eq "1"}]
}

# A published output: 0 or 1, with (F) where the table marks an error
proc tables::output_value {text where} {
    if {![regexp {^([01])(\(F\))?$} $text -> value mark]} {
        fail "$where: '$text' is not 0, 1, 0(F) or 1(F)"
    }
    return [list $value [expr {$mark ne ""}]]
}

# Rows must hold every input combination exactly once
proc tables::check_rows {rows inputs where} {
    set count [expr {1 << [llength $inputs]}]
    if {[llength $rows] != $count} {
        fail "$where holds [llength $rows] rows, expected $count"
    }
    set seen {}
    foreach row $rows {
        set key [tables::index [dict get $row inputs] $inputs]
        if {[dict exists $seen $key]} {
            fail "$where: input combination of row [dict get $row number] appears twice"
        }
        dict set seen $key 1
    }
}

# Index of an input combination, first input as the most significant bit
proc tables::index {values inputs} {
    set index 0
    foreach pin $inputs {
        set index [expr {2 * $index + [dict get $values $pin]}]
    }
    return $index
}

# Row dicts hold number, line, inputs {pin value}, outputs
# {design {pin {value marked}}} and distances {design value}.
proc tables::row_cells {cells columns where marks} {
    set row [dict create inputs {} outputs {} distances {}]
    foreach cell $cells column $columns {
        set role [lindex $column 0]
        set label [lrange $column 1 end]
        switch -- $role {
            input {
                if {![is_bit $cell]} {
                    fail "$where: input '$cell' is not 0 or 1"
                }
                dict set row inputs [lindex $label 0] $cell
            }
            output {
                lassign $label design pin
                set value [output_value $cell $where]
                if {[lindex $value 1] && !$marks} {
                    fail "$where: '$cell' carries a mark in a table that marks no errors"
                }
                dict set row outputs $design $pin $value
            }
            distance {
                if {![regexp {^[0-9]+$} $cell]} {
                    fail "$where: error distance '$cell' is not a whole number"
                }
                dict set row distances [lindex $label 0] $cell
            }
        }
    }
    return $row
}

proc tables::read_truth {number} {
    variable truth_tables
    set spec [dict get $truth_tables $number]
    set path [file join [dict get [options] -fixtures] [dict get $spec file]]
    set lines {}
    foreach entry [fixture_lines $path] {
        if {[string trim [lindex $entry 1]] ne ""} {
            lappend lines $entry
        }
    }

    set caption [dict get $spec caption]
    if {[lindex $lines 0 1] ne $caption} {
        fail "$path: the first line is not the caption '$caption'"
    }
    set lines [lrange $lines 1 end]
    foreach heading [dict get $spec heading] {
        lassign [lindex $lines 0] line text
        if {[split $text \t] ne $heading} {
            fail "$path line $line: heading '[string map {\t { | }} $text]' is not the one read"
        }
        set lines [lrange $lines 1 end]
    }

    set columns [dict get $spec columns]
    set rows {}
    set inputs {}
    foreach column $columns {
        if {[lindex $column 0] eq "input"} {
            lappend inputs [lindex $column 1]
        }
    }
    foreach entry $lines {
        lassign $entry line text
        set cells [split $text \t]
        set where "$path line $line"
        if {[llength $cells] != [llength $columns]} {
            fail "$where: [llength $cells] values where the heading has [llength $columns]"
        }
        set row [row_cells $cells $columns $where [dict get $spec marks]]
        dict set row number [expr {[llength $rows] + 1}]
        dict set row line $line
        lappend rows $row
    }
    check_rows $rows $inputs $path
    return [dict create path $path inputs $inputs rows $rows marks [dict get $spec marks]]
}

# The compressor paper's text has a space between letters and a no-break
# space between words, so words are split at no-break spaces and then
# closed up.
proc tables::read_compressor {} {
    variable compressor
    set path [file join [dict get [options] -fixtures] [dict get $compressor file]]
    set text {}
    foreach entry [fixture_lines $path] {
        append text [lindex $entry 1] \u00a0
    }
    set words {}
    foreach word [split $text \u00a0] {
        set word [string map {{ } {}} $word]
        if {$word ne ""} {
            lappend words $word
        }
    }

    set heading [dict get $compressor heading]
    set width [llength $heading]
    set found {}
    for {set i 0} {$i + $width <= [llength $words]} {incr i} {
        if {[lrange $words $i [expr {$i + $width - 1}]] eq $heading} {
            lappend found $i
        }
    }
    if {[llength $found] != 1} {
        fail "$path: the heading '$heading' appears [llength $found] times, expected once"
    }
    set values [lrange $words [expr {[lindex $found 0] + $width}] end]
    set count [expr {16 * $width}]
    if {[llength $values] != $count} {
        fail "$path: [llength $values] values after the heading, expected $count"
    }

    set columns [dict get $compressor columns]
    set rows {}
    for {set i 0} {$i < 16} {incr i} {
        set cells [lrange $values [expr {$i * $width}] [expr {($i + 1) * $width - 1}]]
        foreach cell $cells {
            if {![is_bit $cell]} {
                fail "$path row [expr {$i + 1}]: '$cell' is not 0 or 1"
            }
        }
        set row [row_cells $cells $columns "$path row [expr {$i + 1}]" 0]
        dict set row number [expr {$i + 1}]
        lappend rows $row
    }
    set inputs {X1 X2 X3 X4}
    check_rows $rows $inputs $path
    return [dict create path $path inputs $inputs rows $rows marks 0]
}

# ------------------------------------------------------------------
# Table 4 and the text's statements
# ------------------------------------------------------------------
# Lines of a CSV file without its comment lines, the first being the heading
proc tables::csv_records {path heading} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set lines [split [read $channel] \n]
    close $channel

    set records {}
    set number 0
    set seen_heading 0
    foreach line $lines {
        incr number
        if {[string match {#*} $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {!$seen_heading} {
            if {$fields ne $heading} {
                fail "$path line $number: heading is not '[join $heading ,]'"
            }
            set seen_heading 1
            continue
        }
        if {[llength $fields] != [llength $heading]} {
            fail "$path line $number: [llength $fields] fields, expected [llength $heading]"
        }
        set record [dict create line $number]
        foreach key $heading value $fields {
            dict set record $key $value
        }
        lappend records $record
    }
    if {!$seen_heading} {
        fail "$path holds no heading"
    }
    return $records
}

proc tables::read_reading {} {
    set path [dict get [options] -reading]
    set reading [csv_records $path {row cell holds text design metric}]
    foreach record $reading {
        set where "$path line [dict get $record line]"
        dict with record {
            if {![regexp {^[1-9][0-9]*$} $row]} {
                fail "$where: row '$row' is not a row number"
            }
            switch -- $holds {
                text {
                    if {![regexp {^[0-9]+$} $cell]} {
                        fail "$where: cell '$cell' is not a cell number"
                    }
                }
                value - dash {
                    if {![regexp {^[0-9]+$} $cell] || $design eq "" || $metric eq ""} {
                        fail "$where: a $holds needs a cell number, a design and a metric"
                    }
                }
                none {
                    if {$cell ne "" || $design eq "" || $metric eq ""} {
                        fail "$where: none takes no cell number, and a design and a metric"
                    }
                }
                default {
                    fail "$where: holds '$holds' is not text, value, dash or none"
                }
            }
        }
    }

    # Every design has one entry in each metric's row
    set count {}
    set all_designs {}
    foreach record $reading {
        if {[dict get $record metric] ne ""} {
            dict incr count "[dict get $record metric] [dict get $record design]"
            dict set all_designs [dict get $record design] 1
        }
    }
    foreach key [lsort -unique [lmap entry [dict keys $count] {lindex $entry 0}]] {
        foreach design [dict keys $all_designs] {
            set entries [expr {[dict exists $count "$key $design"] ? [dict get $count "$key $design"] : 0}]
            if {$entries != 1} {
                fail "$path: $design has $entries entries for $key, expected 1"
            }
        }
    }
    return $reading
}

# Published values by design and metric; a design without a value maps to ""
proc tables::read_table4 {} {
    set path [file join [dict get [options] -fixtures] analysis_table4.txt]
    set reading [read_reading]
    set lines {}
    foreach entry [fixture_lines $path] {
        if {[string trim [lindex $entry 1]] ne ""} {
            lappend lines $entry
        }
    }
    set caption {Table 4 Comparison of all the approximate adders [9] [10] [11]}
    if {[lindex $lines 0 1] ne $caption} {
        fail "$path: the first line is not the caption '$caption'"
    }
    set lines [lrange $lines 1 end]

    set rows 0
    foreach record $reading {
        set rows [expr {max($rows, [dict get $record row])}]
    }
    if {[llength $lines] != $rows} {
        fail "$path: Table 4 has [llength $lines] rows, the reading $rows"
    }

    set published {}
    set number 0
    foreach entry $lines {
        incr number
        lassign $entry line text
        set cells [split $text \t]
        set where "$path line $line (Table 4 row $number)"
        set read {}
        foreach record $reading {
            if {[dict get $record row] == $number && [dict get $record holds] ne "none"} {
                dict set read [dict get $record cell] $record
            }
        }
        if {[llength $cells] != [dict size $read]} {
            fail "$where: [llength $cells] cells where the reading has [dict size $read]"
        }
        for {set cell 0} {$cell < [llength $cells]} {incr cell} {
            if {![dict exists $read $cell]} {
                fail "$where: the reading has no cell $cell"
            }
            set record [dict get $read $cell]
            set value [lindex $cells $cell]
            switch -- [dict get $record holds] {
                text {
                    if {$value ne [dict get $record text]} {
                        fail "$where: cell $cell reads '$value', the reading '[dict get $record text]'"
                    }
                }
                value {
                    if {![regexp {^[0-9]+(\.[0-9]+)?$} $value]} {
                        fail "$where: cell $cell reads '$value', the reading a number"
                    }
                    dict set published [dict get $record design] [dict get $record metric] $value
                }
                dash {
                    if {$value ne "-"} {
                        fail "$where: cell $cell reads '$value', the reading a dash"
                    }
                    dict set published [dict get $record design] [dict get $record metric] ""
                }
            }
        }
    }
    foreach record $reading {
        if {[dict get $record holds] eq "none"} {
            dict set published [dict get $record design] [dict get $record metric] ""
        }
    }
    return $published
}

# The text's own figures by design and metric
proc tables::read_statements {} {
    variable designs
    set path [dict get [options] -statements]
    set text_path [file join [dict get [options] -fixtures] analysis_error_text.txt]
    set text {}
    foreach entry [fixture_lines $text_path] {
        append text [lindex $entry 1] " "
    }
    set text [string trim [regsub -all {\s+} $text " "]]

    set statements {}
    foreach record [csv_records $path {design metric quote}] {
        set where "$path line [dict get $record line]"
        set quote [dict get $record quote]
        set numbers [lmap {match number} [regexp -all -inline {\{([0-9]+)\}} $quote] {set number}]
        set plain [string map {\{ {} \} {}} $quote]
        set found [regexp -all -- [string map {\\ \\\\ . \\. ( \\( ) \\) [ \\[ ] \\] + \\+ * \\* ? \\? ^ \\^ $ \\$ | \\|} $plain] $text]
        if {$found != 1} {
            fail "$where: the quote '$plain' appears $found times in $text_path, expected once"
        }
        set metric [dict get $record metric]
        set design [dict get $record design]
        if {![dict exists $designs $design]} {
            fail "$where: design '$design' has no published truth table"
        }
        if {$metric ni {sum_errors carry_errors total_error_distance error_rows}} {
            fail "$where: metric '$metric' is not sum_errors, carry_errors, total_error_distance or error_rows"
        }
        if {[dict exists $statements $design $metric]} {
            fail "$where: a second statement of $design $metric"
        }
        if {$metric eq "error_rows"} {
            if {[llength $numbers] == 0} {
                fail "$where: the quote marks no row number"
            }
        } elseif {[llength $numbers] != 1} {
            fail "$where: the quote marks [llength $numbers] numbers, expected one"
        }
        dict set statements [dict get $record design] $metric $numbers
    }
    return $statements
}

# ------------------------------------------------------------------
# Error figures
# ------------------------------------------------------------------
# Rows of a design as {number inputs S CO exact_s exact_carry exact ed}, where
# exact is the exact value and exact_carry its carry part (C + CO for the
# compressor, whose exact value is X1 + X2 + X3 + X4 + CI with CI = X4).
proc tables::design_rows {tables design} {
    variable designs
    set info [dict get $designs $design]
    set table [dict get $tables [dict get $info table]]
    set result {}
    foreach row [dict get $table rows] {
        set outputs [dict get $row outputs $design]
        set s  [lindex [dict get $outputs S] 0]
        set co [lindex [dict get $outputs CO] 0]
        if {[dict get $info reference] eq "exact"} {
            set in [dict get $row inputs]
            set exact [expr {[dict get $in X1] + [dict get $in X2] + [dict get $in X3] + 2 * [dict get $in X4]}]
            set exact_s [expr {$exact % 2}]
            set exact_carry [expr {$exact / 2}]
        } else {
            set reference [dict get $row outputs [dict get $info reference]]
            set exact_s [lindex [dict get $reference S] 0]
            set exact_carry [lindex [dict get $reference CO] 0]
            set exact [expr {2 * $exact_carry + $exact_s}]
        }
        set ed [expr {abs($exact - (2 * $co + $s))}]
        lappend result [dict create number [dict get $row number] inputs [dict get $row inputs] \
            S $s CO $co exact_s $exact_s exact_carry $exact_carry exact $exact ed $ed \
            distance [expr {[dict exists $row distances $design] ? [dict get $row distances $design] : ""}]]
    }
    return $result
}

proc tables::figures {tables design} {
    set sum_errors 0
    set carry_errors 0
    set total 0
    set error_rows {}
    set published_total ""
    foreach row [design_rows $tables $design] {
        dict with row {
            set wrong 0
            if {$S != $exact_s} {
                incr sum_errors
                set wrong 1
            }
            if {$CO != $exact_carry} {
                incr carry_errors
                set wrong 1
            }
            if {$wrong} {
                lappend error_rows $number
            }
            incr total $ed
            if {$distance ne ""} {
                set published_total [expr {($published_total eq "" ? 0 : $published_total) + $distance}]
            }
        }
    }
    set count [llength [design_rows $tables $design]]
    return [dict create sum_errors $sum_errors carry_errors $carry_errors \
        total_error_distance $total mean_error_distance [expr {double($total) / $count}] \
        error_rows $error_rows table2_total $published_total rows $count]
}

# Marks against the table's own accurate columns, and the accurate columns
# against A + B + CI
proc tables::check_marks {tables} {
    variable designs
    foreach number {1 2 3} {
        set table [dict get $tables $number]
        foreach row [dict get $table rows] {
            set in [dict get $row inputs]
            set sum [expr {[dict get $in A] + [dict get $in B] + [dict get $in CI]}]
            set exact [dict get $row outputs Exact$number]
            if {[lindex [dict get $exact S] 0] != $sum % 2 || [lindex [dict get $exact CO] 0] != $sum / 2} {
                note "Table $number, row [dict get $row number]: the accurate outputs differ from A + B + CI"
            }
        }
        if {![dict get $table marks]} {
            continue
        }
        foreach design [dict keys $designs] {
            if {[dict get $designs $design table] ne $number} {
                continue
            }
            foreach row [dict get $table rows] {
                foreach pin {S CO} {
                    lassign [dict get $row outputs $design $pin] value marked
                    set accurate [lindex [dict get $row outputs Exact$number $pin] 0]
                    set differs [expr {$value != $accurate}]
                    if {$marked && !$differs} {
                        note "Table $number, $design $pin, row [dict get $row number]: marked (F) but equal to the accurate value"
                    } elseif {!$marked && $differs} {
                        note "Table $number, $design $pin, row [dict get $row number]: not marked but differs from the accurate value"
                    }
                }
            }
        }
    }
}

proc tables::marked {tables design pin} {
    variable designs
    set table [dict get $tables [dict get $designs $design table]]
    if {![dict get $table marks]} {
        return ""
    }
    set count 0
    foreach row [dict get $table rows] {
        incr count [lindex [dict get $row outputs $design $pin] 1]
    }
    return $count
}

# ------------------------------------------------------------------
# Derived functions
# ------------------------------------------------------------------
# Truth vector of one output over the inputs, first input most significant
proc tables::vector {tables design pin inputs} {
    variable designs
    if {[string match Exact* $design]} {
        set table [dict get $tables [string range $design end end]]
    } else {
        set table [dict get $tables [dict get $designs $design table]]
    }
    set vector [lrepeat [expr {1 << [llength $inputs]}] {}]
    foreach row [dict get $table rows] {
        lset vector [index [dict get $row inputs] $inputs] [lindex [dict get $row outputs $design $pin] 0]
    }
    return $vector
}

# Cubes are strings of 0, 1 and - over the inputs
proc tables::cube_minterms {cube} {
    set result {0}
    foreach bit [split $cube ""] {
        set next {}
        foreach partial $result {
            if {$bit ne "1"} { lappend next [expr {2 * $partial}] }
            if {$bit ne "0"} { lappend next [expr {2 * $partial + 1}] }
        }
        set result $next
    }
    return $result
}

proc tables::all_cubes {width} {
    set result {{}}
    for {set i 0} {$i < $width} {incr i} {
        set next {}
        foreach cube $result {
            foreach bit {1 0 -} {
                lappend next $cube$bit
            }
        }
        set result $next
    }
    return $result
}

proc tables::literals {cube} {
    return [expr {[string length $cube] - [regexp -all -- - $cube]}]
}

# Order of terms: fewer literals first, then by the first input used
proc tables::cube_order {left right} {
    set difference [expr {[literals $left] - [literals $right]}]
    if {$difference != 0} {
        return $difference
    }
    return [string compare [string map {1 a 0 b - c} $left] [string map {1 a 0 b - c} $right]]
}

# Least cover of the ones of a vector by prime cubes: fewest literals, then
# fewest terms, then the first in term order
proc tables::least_cover {vector} {
    set width [expr {int(round(log([llength $vector]) / log(2)))}]
    set ones {}
    for {set i 0} {$i < [llength $vector]} {incr i} {
        if {[lindex $vector $i]} {
            lappend ones $i
        }
    }
    if {[llength $ones] == 0} {
        return {}
    }

    set implicants {}
    foreach cube [all_cubes $width] {
        set inside 1
        foreach minterm [cube_minterms $cube] {
            if {![lindex $vector $minterm]} {
                set inside 0
                break
            }
        }
        if {$inside} {
            lappend implicants $cube
        }
    }
    set primes {}
    foreach cube $implicants {
        set prime 1
        foreach other $implicants {
            if {$other ne $cube && [literals $other] < [literals $cube]} {
                set covered 1
                foreach minterm [cube_minterms $cube] {
                    if {$minterm ni [cube_minterms $other]} {
                        set covered 0
                        break
                    }
                }
                if {$covered} {
                    set prime 0
                    break
                }
            }
        }
        if {$prime} {
            lappend primes $cube
        }
    }
    set primes [lsort -command tables::cube_order $primes]

    set best {}
    set best_cost {}
    set count [llength $primes]
    for {set mask 1} {$mask < (1 << $count)} {incr mask} {
        set chosen {}
        set covered {}
        for {set i 0} {$i < $count} {incr i} {
            if {$mask & (1 << $i)} {
                lappend chosen [lindex $primes $i]
                foreach minterm [cube_minterms [lindex $primes $i]] {
                    dict set covered $minterm 1
                }
            }
        }
        if {[dict size $covered] != [llength $ones]} {
            continue
        }
        set cost [list [tcl::mathop::+ {*}[lmap cube $chosen {literals $cube}]] [llength $chosen]]
        if {$best eq "" || [lindex $cost 0] < [lindex $best_cost 0]
                || ([lindex $cost 0] == [lindex $best_cost 0] && [lindex $cost 1] < [lindex $best_cost 1])} {
            set best $chosen
            set best_cost $cost
        }
    }
    return $best
}

proc tables::literal {pin bit {invert 0}} {
    return [expr {($bit eq "1") != $invert ? $pin : "!$pin"}]
}

# Sum of products of cubes, or with invert set the product of sums that
# is the complement of the cubes' sum
proc tables::cover_text {cubes inputs {invert 0}} {
    set terms {}
    foreach cube $cubes {
        set parts {}
        foreach pin $inputs bit [split $cube ""] {
            if {$bit ne "-"} {
                lappend parts [literal $pin $bit $invert]
            }
        }
        set inner [join $parts [expr {$invert ? " | " : " & "}]]
        lappend terms [list [llength $parts] $inner]
    }
    set outer [expr {$invert ? " & " : " | "}]
    if {[llength $terms] == 1} {
        return [lindex $terms 0 1]
    }
    return [join [lmap term $terms {
        expr {[lindex $term 0] > 1 ? "([lindex $term 1])" : [lindex $term 1]}
    }] $outer]
}

# Inputs of an exclusive-or form and its polarity, or {} if there is none
proc tables::parity {vector inputs} {
    set width [llength $inputs]
    set polarity [lindex $vector 0]
    set used {}
    for {set i 0} {$i < $width} {incr i} {
        if {[lindex $vector [expr {1 << ($width - 1 - $i)}]] != $polarity} {
            lappend used $i
        }
    }
    for {set index 0} {$index < [llength $vector]} {incr index} {
        set value $polarity
        foreach i $used {
            set value [expr {$value ^ (($index >> ($width - 1 - $i)) & 1)}]
        }
        if {$value != [lindex $vector $index]} {
            return {}
        }
    }
    return [list [lmap i $used {lindex $inputs $i}] $polarity]
}

# Shortest of sum of products, product of sums and exclusive-or, by
# literals; on a tie the earlier in that order
proc tables::expression {vector inputs where} {
    if {[lsearch -exact -not $vector [lindex $vector 0]] < 0} {
        fail "$where is constant [lindex $vector 0], which no cell output may be"
    }
    set ones [least_cover $vector]
    set zeros [least_cover [lmap bit $vector {expr {!$bit}}]]
    set candidates [list \
        [list [tcl::mathop::+ {*}[lmap cube $ones {literals $cube}]] [cover_text $ones $inputs]] \
        [list [tcl::mathop::+ {*}[lmap cube $zeros {literals $cube}]] [cover_text $zeros $inputs 1]]]
    set linear [parity $vector $inputs]
    if {$linear ne ""} {
        lassign $linear pins polarity
        set text [join $pins " ^ "]
        if {$polarity} {
            set text [expr {[llength $pins] > 1 ? "!($text)" : "!$text"}]
        }
        lappend candidates [list [llength $pins] $text]
    }
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[lindex $candidate 0] < [lindex $best 0]} {
            set best $candidate
        }
    }
    return [lindex $best 1]
}

proc tables::derive {tables} {
    variable cells
    set result {}
    dict for {name cell} $cells {
        set inputs [dict get $cell inputs]
        set outputs {}
        foreach pin {S CO} {
            set vector [vector $tables [dict get $cell design] $pin $inputs]
            dict set outputs $pin [expression $vector $inputs "$name $pin"]
        }
        dict set result $name [dict create ports [dict get $cell ports] inputs $inputs outputs $outputs]
    }
    return $result
}

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------
proc tables::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    puts "tables: wrote $path"
}

proc tables::functions_text {derived} {
    variable cells
    variable designs
    set lines {
        "# Generated by models/tables.tcl (make models) from tests/fixtures/published."
        "# Do not edit; models/functions.tcl reads it."
        ""
        "namespace eval ::functions \{"
        "    variable derived \{"
    }
    dict for {name cell} $derived {
        set design [dict get $cells $name design]
        lappend lines "        $name \{"
        lappend lines "            ports   \{[dict get $cell ports]\}"
        lappend lines "            inputs  \{[dict get $cell inputs]\}"
        lappend lines "            outputs \{"
        dict for {pin text} [dict get $cell outputs] {
            lappend lines [format "                %-2s \{%s\}" $pin $text]
        }
        lappend lines "            \}"
        lappend lines "        \}"
    }
    lappend lines "    \}" "\}"
    return "[join $lines \n]\n"
}

# Simple reStructuredText table; every cell must be non-empty in column one
proc tables::rst_table {heading rows} {
    set widths {}
    foreach cell $heading {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {format "%%-%ds" $width}] "  "]
    set lines [list $rule [string trimright [format $format {*}$heading]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule
    return [join $lines \n]
}

# Sources of published values that differ from the recomputed one
proc tables::differs {recomputed published} {
    set sources {}
    dict for {source value} $published {
        if {$value ne "" && $value != $recomputed} {
            lappend sources $source
        }
    }
    return [expr {[llength $sources] ? [join $sources ", "] : "none"}]
}

proc tables::shown {value} {
    return [expr {$value eq "" ? "--" : $value}]
}

proc tables::document {tables figures table4 statements} {
    variable designs
    variable cells
    variable metrics
    variable notes

    set out {}
    lappend out ".. Generated by models/tables.tcl (make models) from tests/fixtures/published,"
    lappend out "   models/table4_reading.csv and models/text_reading.csv. Do not edit."
    lappend out ""
    lappend out "Error figures of the published approximate adders"
    lappend out "================================================="
    lappend out ""
    lappend out "1 Method"
    lappend out "--------"
    lappend out ""
    lappend out "The figures are recomputed from the published truth tables: Tables 1, 2 and 3 of"
    lappend out "the comparative analysis and Table 1 of the compressor paper (Section 3). Each"
    lappend out "approximate output is compared with the accurate columns of its own table. The"
    lappend out "error distance of a row is \\|(2 CO + S) - (2 CO' + S')\\|, where CO and S are the"
    lappend out "accurate outputs and CO' and S' the approximate ones. The mean error distance is"
    lappend out "the total divided by the number of rows."
    lappend out ""
    lappend out "The approximate compressor has inputs X1 to X4, and X4 also stands for the carry"
    lappend out "in (X4 = CI). Its exact value is that of the exact 4:2 compressor, S + 2 (C + CO) ="
    lappend out "X1 + X2 + X3 + X4 + CI, against S' + 2 CO' of the published table. A sum error"
    lappend out "compares S with S', and a carry error compares C + CO with CO'."
    lappend out ""
    lappend out "The designs and the cells whose functions are derived from them are listed below."
    lappend out ""
    set rows {}
    dict for {design info} $designs {
        set cell --
        dict for {name entry} $cells {
            if {[dict get $entry design] eq $design} {
                set cell $name
            }
        }
        set source [expr {[dict get $info table] eq "compressor" ? "compressor paper, Section 3, Table 1" : "comparative analysis, Table [dict get $info table]"}]
        lappend rows [list $design [dict get $info title] $source $cell]
    }
    lappend out [rst_table {Design Description Source Cell} $rows]
    lappend out ""
    lappend out "Published figures are printed beside each recomputed one: the comparison table"
    lappend out "(Table 4, as read in Section 8), the text's own statements and Table 2's ED column."
    lappend out "The last column names each published figure that differs from the recomputed one."
    lappend out "Where they differ, both are printed and neither is chosen. The (F) column counts"
    lappend out "the rows that Tables 1 and 3 mark as erroneous (Table 2 marks none)."
    lappend out ""

    set section 2
    dict for {metric title} $metrics {
        lappend out "$section $title"
        lappend out [string repeat - [string length "$section $title"]]
        lappend out ""
        lappend out [dict get {
            sum_errors           "The rows in which S' differs from S are counted below."
            carry_errors         "The rows in which CO' differs from CO are counted below."
            total_error_distance "The error distances of all rows are summed below."
        } $metric]
        lappend out ""
        set rows {}
        dict for {design info} $designs {
            set recomputed [dict get $figures $design $metric]
            set published [dict create "Table 4" [published $table4 $design $metric] \
                                       text [published $statements $design $metric]]
            set row [list $design $recomputed [shown [dict get $published "Table 4"]] \
                     [shown [dict get $published text]]]
            switch -- $metric {
                sum_errors   { lappend row [shown [marked $tables $design S]] }
                carry_errors { lappend row [shown [marked $tables $design CO]] }
                total_error_distance {
                    dict set published "Table 2" [dict get $figures $design table2_total]
                    lappend row [shown [dict get $figures $design table2_total]]
                }
            }
            if {$metric ne "total_error_distance"} {
                set pin [expr {$metric eq "sum_errors" ? "S" : "CO"}]
                dict set published "(F) marks" [marked $tables $design $pin]
            }
            lappend row [differs $recomputed $published]
            lappend rows $row
        }
        set extra [expr {$metric eq "total_error_distance" ? "Table 2" : "(F)"}]
        lappend out [rst_table [list Design Recomputed "Table 4" Text $extra Differs] $rows]
        lappend out ""
        incr section
    }

    lappend out "5 Mean error distance"
    lappend out "---------------------"
    lappend out ""
    lappend out "The mean error distance is recomputed only, as no table publishes it."
    lappend out ""
    set rows {}
    dict for {design info} $designs {
        lappend rows [list $design [dict get $figures $design rows] \
            [dict get $figures $design total_error_distance] \
            [format %.3f [dict get $figures $design mean_error_distance]]]
    }
    lappend out [rst_table {Design Rows Total Mean} $rows]
    lappend out ""

    lappend out "6 Error distance per row"
    lappend out "------------------------"
    lappend out ""
    lappend out "The error distance of each row of the full adders is given below, with Table 2's"
    lappend out "ED column in brackets beside the recomputed value of each AXA design. A row whose"
    lappend out "published distance differs carries an asterisk."
    lappend out ""
    set adders [lrange [dict keys $designs] 0 end-1]
    set design_rows {}
    foreach design $adders {
        dict set design_rows $design [design_rows $tables $design]
    }
    set rows {}
    for {set i 0} {$i < 8} {incr i} {
        set first [lindex [dict get $design_rows AMA1] $i]
        set in [dict get $first inputs]
        set row [list [dict get $first number] "[dict get $in A] [dict get $in B] [dict get $in CI]"]
        foreach design $adders {
            set entry [lindex [dict get $design_rows $design] $i]
            set text [dict get $entry ed]
            if {[dict get $entry distance] ne ""} {
                append text " ([dict get $entry distance])"
                if {[dict get $entry distance] != [dict get $entry ed]} {
                    append text " *"
                }
            }
            lappend row $text
        }
        lappend rows $row
    }
    lappend out [rst_table [list Row "A B CI" {*}$adders] $rows]
    lappend out ""
    lappend out "The compressor's rows are numbered as in its table, with X4 the most significant input."
    lappend out ""
    set rows {}
    foreach entry [design_rows $tables Compressor] {
        set in [dict get $entry inputs]
        lappend rows [list [dict get $entry number] \
            "[dict get $in X4] [dict get $in X3] [dict get $in X2] [dict get $in X1]" \
            [dict get $entry exact] [expr {[dict get $entry S] + 2 * [dict get $entry CO]}] [dict get $entry ed]]
    }
    lappend out [rst_table {Row "X4 X3 X2 X1" Exact Approximate Distance} $rows]
    lappend out ""

    lappend out "7 Rows in error"
    lappend out "---------------"
    lappend out ""
    lappend out "The text names the erroneous rows of the inexact adder cells. The rows in which"
    lappend out "either output differs are listed below."
    lappend out ""
    set rows {}
    dict for {design info} $designs {
        set recomputed [dict get $figures $design error_rows]
        set text [published $statements $design error_rows]
        set differs [expr {$text eq "" ? "none" : ($text eq $recomputed ? "none" : "text")}]
        lappend rows [list $design [expr {[llength $recomputed] ? [join $recomputed ", "] : "none"}] \
            [expr {$text eq "" ? "--" : [join $text ", "]}] $differs]
    }
    lappend out [rst_table {Design Recomputed Text Differs} $rows]
    lappend out ""

    lappend out "8 Reading of the comparison table"
    lappend out "---------------------------------"
    lappend out ""
    lappend out "The comparison table (Table 4) has ten design columns. Its rows of erroneous sum"
    lappend out "and carry values hold the row label in the first cell, the sub-label in the AMA1"
    lappend out "column and nine values. These nine are read as AMA1 to AMA4, two dashes for the"
    lappend out "AXA group and InXA1 to InXA3, the reading under which InXA1 to InXA3 carry the"
    lappend out "counts of Table 3. AXA3 has no cell in those rows, and no AXA design has a"
    lappend out "published count. Table 3 heads two columns InAX2 and InAX3, read as InXA2 and"
    lappend out "InXA3. The reading is models/table4_reading.csv, and a row that does not fit it"
    lappend out "stops the build. Table 4 as read is given below (-- marks no published value)."
    lappend out ""
    set rows {}
    set table4_metrics {
        transistors          {Number of transistors}
        transistor_count     {Transistor count}
        sum_errors           {Erroneous sum values}
        carry_errors         {Erroneous carry values}
        sum_delay            {Delay for sum}
        total_error_distance {Total error distance}
    }
    set columns [lsort -dictionary -unique [dict keys $table4]]
    set columns [lsort -command tables::design_order $columns]
    dict for {metric title} $table4_metrics {
        set row [list $title]
        foreach design $columns {
            lappend row [shown [published $table4 $design $metric]]
        }
        lappend rows $row
    }
    lappend out [rst_table [list Metric {*}$columns] $rows]
    lappend out ""

    lappend out "9 Disagreements within the tables"
    lappend out "---------------------------------"
    lappend out ""
    if {[llength $notes] == 0} {
        lappend out "Every (F) mark of Tables 1 and 3 agrees with the accurate columns, and the"
        lappend out "accurate columns of Tables 1, 2 and 3 equal A + B + CI in every row."
    } else {
        lappend out "The marks and accurate columns below disagree with the recomputed values."
        lappend out ""
        foreach note $notes {
            lappend out "* $note"
        }
    }
    return "[join $out \n]\n"
}

proc tables::design_order {left right} {
    set order {AMA1 AMA2 AMA3 AMA4 AXA1 AXA2 AXA3 InXA1 InXA2 InXA3}
    return [expr {[lsearch -exact $order $left] - [lsearch -exact $order $right]}]
}

proc tables::published {values design metric} {
    if {[dict exists $values $design $metric]} {
        return [dict get $values $design $metric]
    }
    return ""
}

proc tables::figures_csv {figures table4 statements} {
    variable designs
    set lines [list "design,metric,source,value"]
    dict for {design info} $designs {
        foreach metric {sum_errors carry_errors total_error_distance error_rows} {
            lappend lines "$design,$metric,recomputed,[dict get $figures $design $metric]"
            foreach {source values} [list table4 $table4 text $statements] {
                set value [published $values $design $metric]
                if {$value ne ""} {
                    lappend lines "$design,$metric,$source,$value"
                }
            }
        }
        lappend lines "$design,mean_error_distance,recomputed,[format %.4f [dict get $figures $design mean_error_distance]]"
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
proc tables::options {} {
    variable options
    return $options
}

proc tables::read_all {} {
    set tables {}
    foreach number {1 2 3} {
        dict set tables $number [read_truth $number]
    }
    dict set tables compressor [read_compressor]
    return $tables
}

proc tables::main {arguments} {
    variable options
    variable designs
    variable notes
    set usage "usage: tclsh models/tables.tcl ?-fixtures DIR? ?-reading FILE? ?-statements FILE? ?-out DIR? ?-doc FILE?"
    if {[llength $arguments] % 2} {
        fail $usage
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            fail "unknown option $name\n$usage"
        }
        dict set options $name $value
    }
    set notes {}

    set tables [read_all]
    set table4 [read_table4]
    set statements [read_statements]
    check_marks $tables

    set figures {}
    dict for {design info} $designs {
        dict set figures $design [figures $tables $design]
    }
    set derived [derive $tables]

    # Every published figure that differs is printed, none is corrected
    dict for {design info} $designs {
        foreach metric {sum_errors carry_errors total_error_distance} {
            set recomputed [dict get $figures $design $metric]
            foreach {source values} [list "Table 4" $table4 text $statements] {
                set value [published $values $design $metric]
                if {$value ne "" && $value != $recomputed} {
                    puts "tables: $design $metric: $source gives $value, recomputed $recomputed"
                }
            }
        }
    }

    set document [document $tables $figures $table4 $statements]
    set out [dict get $options -out]
    write_file [file join $out cell_functions.tcl] [functions_text $derived]
    write_file [file join $out error_figures.csv] [figures_csv $figures $table4 $statements]
    write_file [dict get $options -doc] $document
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tables::main $argv} message options]} {
        if {[dict get $options -errorcode] eq "TABLES"} {
            puts stderr $message
        } else {
            puts stderr "tables: [dict get $options -errorinfo]"
        }
        exit 1
    }
}
