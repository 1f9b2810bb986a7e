# ==========================================================================
# decks.test
# Transient windows and ngspice decks
# ==========================================================================

set deck_corner {name typ_1p20V_25C process tt vdd 1.2 temp 25 res typ cap typ hbt typ}
set netlist [makeFile ".subckt bo_maj3_1 X A B C VDD VSS\n.ends" bo_maj3_1.spice]

proc deck_run {points} {
    global deck_corner netlist
    dict create cell bo_maj3_1 pin A points $points netlist $netlist \
        corner $deck_corner pdk_root /opt/pdk
}

proc read_lines {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Side-input levels set before each transient, one dict per tran line
proc side_levels {path} {
    set result {}
    set levels {}
    foreach line [read_lines $path] {
        if {[regexp {^alter v([a-z]+) = (\S+)$} $line -> node level]} {
            dict set levels $node $level
        } elseif {[string match "tran *" $line]} {
            lappend result $levels
            set levels {}
        }
    }
    return $result
}

# ------------------------------------------------------------------
# Window
# ------------------------------------------------------------------
test window-1 {the window is longer at the slow supply} -body {
    expr {[decks::window 0.3294 0.0648 1.08] > [decks::window 0.3294 0.0648 1.2]}
} -result 1

test window-2 {the window grows with load} -body {
    set windows [lmap load $decks::loads {decks::window 0.3294 $load 1.2}]
    expr {[lsort -real -unique $windows] eq $windows}
} -result 1

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
set points {
    {0 0 rise {B 0 C 1}}
    {2 2 fall {B 1 C 0}}
    {4 0 rise {B 1 C 1}}
}

test write-1 {one tran line for each point} -body {
    set path [file join [temporaryDirectory] write-1 deck.sp]
    decks::write $path [deck_run $points]
    llength [lsearch -all -glob [read_lines $path] "tran *"]
} -result 3

test write-2 {side inputs are set to each point's state} -body {
    set path [file join [temporaryDirectory] write-2 deck.sp]
    decks::write $path [deck_run $points]
    side_levels $path
} -result {{b 0 c 1.2} {b 1.2 c 0} {b 1.2 c 1.2}}

test write-3 {the cell is connected in netlist port order} -body {
    set path [file join [temporaryDirectory] write-3 deck.sp]
    decks::write $path [deck_run $points]
    lsearch -inline -glob [read_lines $path] "Xdut *"
} -result {Xdut x a b c vdd vss bo_maj3_1}

test write-4 {an edge other than rise or fall fails} -body {
    decks::write [file join [temporaryDirectory] write-4 deck.sp] \
        [deck_run {{0 0 up {B 0 C 1}}}]
} -returnCodes error -match glob -result {*edge must be rise or fall, not 'up'*}

# ------------------------------------------------------------------
# Saving
# ------------------------------------------------------------------
test save-1 {an unchanged deck is not written again} -body {
    set path [file join [temporaryDirectory] save-1 deck.sp]
    decks::save $path {{* deck} .end}
    file mtime $path 1000000000
    list [decks::save $path {{* deck} .end}] [file mtime $path]
} -result {0 1000000000}

test save-2 {a changed deck is written again} -body {
    set path [file join [temporaryDirectory] save-2 deck.sp]
    decks::save $path {{* deck} .end}
    file mtime $path 1000000000
    list [decks::save $path {{* deck} {.temp 125} .end}] \
        [expr {[file mtime $path] > 1000000000}] [lindex [read_lines $path] 1]
} -result {1 1 {.temp 125}}

# ------------------------------------------------------------------
# Leakage deck
# ------------------------------------------------------------------
# The standby expression of each state, in deck order
proc standby_lines {path} {
    set result {}
    foreach line [read_lines $path] {
        if {[regexp {^let standby = (.*)$} $line -> expression]} {
            lappend result $expression
        }
    }
    return $result
}

test leakage-1 {every input held high adds its source's power, a low one nothing} -body {
    set path [file join [temporaryDirectory] leakage_deck.sp]
    decks::write_leakage $path [deck_run {}]
    set lines [standby_lines $path]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 7]
} -result {8 leak {leak - i(vc) * 1.2} {leak - i(va) * 1.2 - i(vb) * 1.2 - i(vc) * 1.2}}

test leakage-2 {both figures are printed for every state} -body {
    set path [file join [temporaryDirectory] leakage_deck.sp]
    decks::write_leakage $path [deck_run {}]
    set text [join [read_lines $path] \n]
    list [regexp -all {echo "m \S+ leak } $text] [regexp -all {echo "m \S+ standby } $text]
} -result {8 8}

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
test ports-1 {ports are read from the .subckt line} -body {
    decks::subckt_ports $netlist bo_maj3_1
} -result {X A B C VDD VSS}

test ports-2 {a netlist without the cell fails} -body {
    decks::subckt_ports $netlist bo_fa_1
} -returnCodes error -match glob -result {*bo_maj3_1.spice has no .subckt bo_fa_1*}

test ports-3 {a missing netlist fails} -body {
    decks::subckt_ports [file join [temporaryDirectory] absent.spice] bo_maj3_1
} -returnCodes error -match glob -result {*cannot read*absent.spice*}

# ------------------------------------------------------------------
# Job files
# ------------------------------------------------------------------
test jobs-1 {a run depends on its deck and on the netlist the deck includes} -body {
    set path [makeFile {} jobs.mk]
    char::write_jobs $path [list [list run/a $netlist]]
    lsearch -inline [read_lines $path] run/a/ngspice.out:*
} -result "run/a/ngspice.out: run/a/deck.sp $netlist"

test jobs-2 {a run listed without its netlist fails} -body {
    set path [makeFile {} jobs.mk]
    char::write_jobs $path [list run/a]
} -returnCodes error -match glob -result {*does not name its folder and netlist*}
