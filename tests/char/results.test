# ==========================================================================
# results.test
# Reading the values printed by ngspice
# ==========================================================================

proc results_file {name lines} {
    makeFile [join $lines \n] $name
}

set good {
    {Circuit: * bo_maj3_1, pin A, typ_1p20V_25C}
    {m B0_C1/p0_0 q_rise -2.145000e-14}
    {m B0_C1/p0_0 d_rise_X 6.420000e-11}
    {m end}
}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------
test read-1 {a complete file is read} -body {
    results::read [results_file good.out $good]
} -result {B0_C1/p0_0 {q_rise -2.145000e-14 d_rise_X 6.420000e-11}}

test read-2 {a line with a word for a value fails} -body {
    set path [results_file word.out [linsert $good 2 {m B0_C1/p0_0 t_rise_X failed}]]
    results::read $path
} -returnCodes error -match glob -result {*word.out line 3: cannot read*}

test read-3 {a line with a fifth field fails} -body {
    set path [results_file fifth.out [linsert $good 2 {m B0_C1/p0_0 t_rise_X 9.6e-11 s}]]
    results::read $path
} -returnCodes error -match glob -result {*fifth.out line 3: cannot read*}

test read-4 {a tag and key printed twice fail} -body {
    set path [results_file twice.out [linsert $good 3 {m B0_C1/p0_0 d_rise_X 6.5e-11}]]
    results::read $path
} -returnCodes error -match glob -result {*twice.out line 4: B0_C1/p0_0 d_rise_X is printed twice*}

test read-5 {a missing file fails} -body {
    results::read [file join [temporaryDirectory] absent ngspice.out]
} -returnCodes error -match glob -result {*absent/ngspice.out is missing*}

test read-6 {a file without its last line fails} -body {
    results::read [results_file cut.out [lrange $good 0 end-1]]
} -returnCodes error -match glob -result {*cut.out stops before its last line*}

test read-7 {an empty file fails} -body {
    results::read [results_file empty.out {}]
} -returnCodes error -match glob -result {*empty.out stops before its last line*}

test read-8 {a missing value fails} -body {
    results::read [results_file missing.out [lreplace $good 2 2 {m B0_C1/p0_0 d_rise_X}]]
} -returnCodes error -match glob -result {*missing.out line 3: cannot read*}

# string is double takes nan and inf as numbers
test read-9 {a nan value fails} -body {
    results::read [results_file nan.out [lreplace $good 2 2 {m B0_C1/p0_0 d_rise_X nan}]]
} -returnCodes error -match glob -result {*nan.out line 3: cannot read*}

test values-1 {a value that was not printed fails} -body {
    set path [results_file good.out $good]
    results::value [results::read $path] B0_C1/p0_0 t_rise_X $path
} -returnCodes error -match glob -result {*good.out has no t_rise_X at B0_C1/p0_0*}
