# ==========================================================================
# choose.test
# Slowest side state and tied states
# ==========================================================================

# ------------------------------------------------------------------
# Slowest state
# ------------------------------------------------------------------
test slowest-1 {the greater delay wins when given second} -body {
    choose::slowest {{B0_C1 1.10e-10} {B1_C0 1.25e-10}}
} -result B1_C0

test slowest-2 {the greater delay wins when given first} -body {
    choose::slowest {{B1_C0 1.25e-10} {B0_C1 1.10e-10}}
} -result B1_C0

test slowest-3 {of equal delays the first is kept} -body {
    list [choose::slowest {{B0_C1 1.2e-10} {B1_C0 1.2e-10}}] \
        [choose::slowest {{B1_C0 1.2e-10} {B0_C1 1.2e-10}}]
} -result {B0_C1 B1_C0}

test slowest-4 {an empty list fails} -body {
    choose::slowest {}
} -returnCodes error -match glob -result {*no side state*}

test slowest-5 {a delay that is not a number fails} -body {
    choose::slowest {{B0_C1 1.2e-10} {B1_C0 {}}}
} -returnCodes error -match glob -result {*B1_C0 has no delay*}

test slowest-6 {a word for a delay fails} -body {
    choose::slowest {{B0_C1 1.2e-10} {B1_C0 failed}}
} -returnCodes error -match glob -result {*B1_C0 has no delay*}

# string is double takes nan, and a comparison with nan is false, so
# such a state is never picked and no error is raised.
test slowest-7 {a nan delay fails} -body {
    choose::slowest {{B0_C1 1.2e-10} {B1_C0 nan}}
} -returnCodes error -match glob -result {*B1_C0 has no delay*}

# ------------------------------------------------------------------
# Tied states
# ------------------------------------------------------------------
proc conflicts {rows} {
    choose::conflicts $rows $char::tie_share $char::slew_share $char::slew_least
}

test conflicts-1 {a tie with unlike slews returns the other state} -body {
    list [conflicts {{S1 100e-12 30e-12} {S2 99.5e-12 40e-12}}] \
        [conflicts {{S2 99.5e-12 40e-12} {S1 100e-12 30e-12}}]
} -result {S2 S2}

test conflicts-2 {delays 0.9 % apart tie} -body {
    conflicts {{S1 100e-12 30e-12} {S2 99.1e-12 40e-12}}
} -result S2

test conflicts-3 {delays 1.1 % apart do not tie} -body {
    conflicts {{S1 100e-12 30e-12} {S2 98.9e-12 40e-12}}
} -result {}

test conflicts-4 {slews 2.1 ps apart at 30 ps conflict} -body {
    list [conflicts {{S1 100e-12 30e-12} {S2 99.5e-12 32.1e-12}}] \
        [conflicts {{S1 100e-12 32.1e-12} {S2 99.5e-12 30e-12}}]
} -result {S2 S2}

test conflicts-5 {slews 1.9 ps apart at 30 ps share a table} -body {
    list [conflicts {{S1 100e-12 30e-12} {S2 99.5e-12 31.9e-12}}] \
        [conflicts {{S1 100e-12 31.9e-12} {S2 99.5e-12 30e-12}}]
} -result {{} {}}

test conflicts-6 {slews 5.25 % apart at 200 ps conflict} -body {
    conflicts {{S1 400e-12 200e-12} {S2 398e-12 210.5e-12}}
} -result S2

test conflicts-7 {slews 4.75 % apart at 200 ps share a table} -body {
    conflicts {{S1 400e-12 200e-12} {S2 398e-12 209.5e-12}}
} -result {}

test conflicts-8 {a missing slew fails} -body {
    conflicts {{S1 100e-12 30e-12} {S2 99.5e-12}}
} -returnCodes error -match glob -result {*S2 has no slew*}

test conflicts-9 {a missing slew of the slowest state fails} -body {
    conflicts {{S1 100e-12 {}} {S2 99.5e-12 30e-12}}
} -returnCodes error -match glob -result {*S1 has no slew*}
