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
