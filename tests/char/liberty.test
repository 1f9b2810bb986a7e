# ==========================================================================
# liberty.test
# Liberty tables, numbers and cell leakage
# ==========================================================================

set square [lrepeat 5 {0.1 0.2 0.3 0.4 0.5}]

# ------------------------------------------------------------------
# Tables and numbers
# ------------------------------------------------------------------
test table-rows-1 {a table of five rows is written} -body {
    llength [liberty::table 8 cell_rise delay_5x5 $square $decks::slews $decks::loads]
} -result 11

test table-rows-2 {a table with four rows fails} -body {
    liberty::table 8 cell_rise delay_5x5 [lrange $square 0 3] $decks::slews $decks::loads
} -returnCodes error -match glob -result {*cell_rise has 4 rows for 5 slews*}

test table-rows-3 {a row with six values fails} -body {
    liberty::table 8 cell_rise delay_5x5 [lreplace $square 2 2 {0.1 0.2 0.3 0.4 0.5 0.6}] \
        $decks::slews $decks::loads
} -returnCodes error -match glob -result {*a row of cell_rise has 6 values for 5 loads*}

test number-1 {a small number is written without an exponent} -body {
    liberty::number 1.5e-5
} -result 0.000015

test number-2 {a word fails} -body {
    liberty::number abc
} -returnCodes error -match glob -result {*'abc' is not a number*}

test number-3 {an empty value fails} -body {
    liberty::number {}
} -returnCodes error -match glob -result {*'' is not a number*}

# string is double takes inf, which is then written as it stands
test number-4 {an infinite value fails} -body {
    liberty::number inf
} -returnCodes error -match glob -result {*'inf' is not a number*}

# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------
test cell-1 {cell leakage is the mean of the states} -body {
    set data [dict create name bo_test_1 area 7.2576 \
        leakage {{!A&!B 12.0} {!A&B 30.0} {A&!B 3.0} {A&B 15.0}} inputs {} outputs {}]
    lsearch -inline -glob [liberty::cell $data $decks::slews $decks::loads] "*cell_leakage_power*"
} -result {    cell_leakage_power : 15;}

test cell-2 {each state keeps its own leakage group} -body {
    set data [dict create name bo_test_1 area 7.2576 \
        leakage {{!A 12.0} {A 30.0}} inputs {} outputs {}]
    set lines [liberty::cell $data $decks::slews $decks::loads]
    lmap index [lsearch -all -glob $lines "*value : *"] {string trim [lindex $lines $index]}
} -result {{value : 12;} {value : 30;}}

# ------------------------------------------------------------------
# Footprint and pin limits
# ------------------------------------------------------------------
test footprint-1 {the footprint drops prefix and drive} -body {
    list [liberty::footprint bo_fa_1] [liberty::footprint bo_maj3_1] \
        [liberty::footprint bo_fa_ama1_12]
} -result {fa maj3 fa_ama1}

test footprint-2 {a cell is written with its footprint after its area} -body {
    set data [dict create name bo_maj3_2 area 12.7008 \
        leakage {{!A 12.0} {A 30.0}} inputs {} outputs {}]
    lrange [liberty::cell $data $decks::slews $decks::loads] 1 2
} -result {{    area : 12.7008;} {    cell_footprint : "maj3";}}

test footprint-3 {a name without drive fails} -body {
    liberty::footprint bo_fa
} -returnCodes error -match glob -result {*bo_fa is not of the form bo_FUNCTION_DRIVE*}

test footprint-4 {a name of another library fails} -body {
    liberty::footprint sg13g2_inv_1
} -returnCodes error -match glob -result {*sg13g2_inv_1 is not of the form*}

test footprint-5 {an empty function fails} -body {
    liberty::footprint bo__1
} -returnCodes error -match glob -result {*bo__1 is not of the form*}

proc limit_lines {lines} {
    lmap line [lsearch -all -inline -regexp $lines {max_(transition|capacitance)}] {string trim $line}
}

set limit_pins [dict create name bo_test_1 area 7.2576 leakage {{!A 1.0} {A 2.0}} \
    inputs [list [dict create name A rise 0.002 fall 0.002 hidden {}]] \
    outputs [list [dict create name X function A groups {} powers {}]]]

test limits-1 {pin limits are the last index points} -body {
    limit_lines [liberty::cell $limit_pins $decks::slews $decks::loads]
} -result {{max_transition : 1.263;} {max_capacitance : 0.18;}}

test limits-2 {pin limits follow a changed index} -body {
    limit_lines [liberty::cell $limit_pins {0.01 0.1 0.9} {0.002 0.05 0.3}]
} -result {{max_transition : 0.9;} {max_capacitance : 0.3;}}

test limits-3 {library defaults follow a changed index} -body {
    set corner {name typ_1p20V_25C process tt vdd 1.2 temp 25 res typ cap typ hbt typ}
    limit_lines [liberty::header bo_stdcell_typ_1p20V_25C $corner {0.01 0.1 0.9} {0.002 0.05 0.3}]
} -result {{default_max_capacitance : 0.3;} {default_max_transition : 0.9;}}

test limits-4 {an empty index fails} -body {
    liberty::cell $limit_pins {} $decks::loads
} -returnCodes error -match glob -result {*an index has no points*}
