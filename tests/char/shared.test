# ==========================================================================
# shared.test
# Energy of an event that switches two outputs
# ==========================================================================

# Event of case SR-2 in J, as first simulated on an earlier layout of
# bo_fa_1: the supply gives 43.3 fJ, 33.7 fJ of it into the CO load, and
# S falls. The figures are inputs of the sharing arithmetic only.
set sr2_supply 43.3e-15
set sr2_loads  {S 0.0 CO 33.7e-15}

proc femto {value} {
    format %.2f [expr {$value * 1e15}]
}

# ------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------
test shares-1 {S and CO take equal shares} -body {
    set shares [choose::event_shares $sr2_supply 0.0 $sr2_loads]
    list [femto [dict get $shares S]] [femto [dict get $shares CO]]
} -result {4.80 4.80}

test shares-2 {the shares sum to the event's 9.6 fJ once} -body {
    set shares [choose::event_shares $sr2_supply 0.0 $sr2_loads]
    femto [expr {[dict get $shares S] + [dict get $shares CO]}]
} -result 9.60

test shares-3 {the sum is not the 52.9 fJ of one share per group} -body {
    set shares [choose::event_shares $sr2_supply 0.0 $sr2_loads]
    set total [expr {[dict get $shares S] + [dict get $shares CO]}]
    set per_group [expr {$sr2_supply + ($sr2_supply - 33.7e-15)}]
    list [femto $per_group] [expr {abs($total - $per_group) > 40e-15}]
} -result {52.90 1}

test shares-4 {leakage over the window is taken off before sharing} -body {
    set shares [choose::event_shares $sr2_supply 0.2e-15 $sr2_loads]
    femto [dict get $shares CO]
} -result 4.70

test shares-5 {a negative load energy fails} -body {
    choose::event_shares $sr2_supply 0.0 {S 0.0 CO -33.7e-15}
} -returnCodes error -match glob -result {*load energy of CO*}

test shares-6 {a load energy that is not a number fails} -body {
    choose::event_shares $sr2_supply 0.0 {S {} CO 33.7e-15}
} -returnCodes error -match glob -result {*load energy of S*}

test shares-7 {an event with no switching output fails} -body {
    choose::event_shares $sr2_supply 0.0 {}
} -returnCodes error -match glob -result {*no switching output*}

# ------------------------------------------------------------------
# Energy inside the cell
# ------------------------------------------------------------------
test inner-1 {the SR-2 event spends 9.6 fJ inside the cell} -body {
    femto [char::inner_energy [list $sr2_supply 0.0 $sr2_loads]]
} -result 9.60

test inner-2 {inner energy equals the sum of the shares} -body {
    set event [list $sr2_supply 0.2e-15 $sr2_loads]
    set shares [choose::event_shares {*}$event]
    list [femto [char::inner_energy $event]] \
        [femto [expr {[dict get $shares S] + [dict get $shares CO]}]]
} -result {9.40 9.40}
