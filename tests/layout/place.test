# ==========================================================================
# place.test
# Cell frame, device placement and widths
# ==========================================================================

# Fresh cell for each case
proc fresh {name sites} {
    bo::check_sites $sites
    set bo::cell    $name
    set bo::width   [expr {$sites * $bo::t(site_width)}]
    set bo::columns 0
    set bo::nodes   0
    set bo::pads    {}
    load $name
    box values 0 0 0 0
}

# ------------------------------------------------------------------
# Cell width
# ------------------------------------------------------------------
test sites-1 {a whole number of sites is accepted} -body {
    bo::check_sites 18
} -result {}

test sites-2 {half a site more fails} -body {
    bo::check_sites 17.5
} -returnCodes error -match glob -result {*not a whole number of sites*}

test sites-3 {a width given in um fails} -body {
    bo::check_sites 8.64
} -returnCodes error -match glob -result {*not a whole number of sites*}

test sites-4 {zero sites fails} -body {
    bo::check_sites 0
} -returnCodes error -match glob -result {*not a whole number of sites*}

test sites-5 {a row cell of half a site more fails before drawing} -body {
    bo::widths {MN1 0.46 MP1 0.66}
    bo::cell test_sites 3.5 0.5 {{a/a {MN1 MP1 A} b/b}}
} -returnCodes error -match glob -result {*not a whole number of sites*}

# ------------------------------------------------------------------
# Devices against the NWell and pSD windows
# ------------------------------------------------------------------
test device-1 {an NMOS 0.01 um past the NW.d bound fails} -body {
    fresh test_device_1 4
    bo::place_device n 0.61 1.0
} -returnCodes error -match glob -result {*reaches above 1.440*}

test device-2 {an NMOS that reaches the NW.d bound is placed} -body {
    fresh test_device_2 4
    bo::place_device n 0.60 1.0
} -result {0.840 1.440}

test device-3 {a PMOS 0.01 um past the pSD.i window fails} -body {
    fresh test_device_3 4
    bo::place_device p 1.01 1.0
} -returnCodes error -match glob -result {*reaches below 2.060*}

test device-4 {a PMOS that fills the pSD.i window is placed} -body {
    fresh test_device_4 4
    bo::place_device p 1.00 1.0
} -result {2.060 3.060}

# ------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------
test widths-1 {a device with no width fails} -body {
    bo::widths {MN1 0.46}
    bo::width_of MP1
} -returnCodes error -match glob -result {*no width given for device MP1*}

test widths-2 {a width off the 0.01 um grid fails} -body {
    bo::widths {MN1 0.465}
} -returnCodes error -match glob -result {*not on the 0.01 um grid*}

test widths-3 {a width that is not a number fails} -body {
    bo::widths {MN1 wide}
} -returnCodes error -match glob -result {*not a positive number*}

# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------
test row-1 {neighbours share a contact at the pitch, segments one pitch apart} -body {
    bo::widths {MN1 0.46 MP1 0.66 MN2 0.46 MP2 0.66 MN3 0.46 MP3 0.66}
    bo::cell test_row_1 6 0.5 {
        {a/a {MN1 MP1 A} VSS/VDD {MN2 MP2 B} b/b}
        {c/c {MN3 MP3 C} d/d}
    }
    list [bo::xcol 1] [bo::xcol 2] [bo::xcol 3] [bo::xnode 2>] [bo::xnode <3]
} -result {0.755 1.265 2.285 1.520 2.030}

test row-2 {rows that run past the cell side fail} -body {
    bo::widths {MN1 0.46 MP1 0.66 MN2 0.46 MP2 0.66}
    bo::cell test_row_2 2 0.5 {{a/a {MN1 MP1 A} VSS/VDD {MN2 MP2 B} b/b}}
} -returnCodes error -match glob -result {*outside the 0.96 um cell*}

test row-3 {a segment that ends on a column fails} -body {
    bo::widths {MN1 0.46 MP1 0.66}
    bo::cell test_row_3 4 0.5 {{a/a {MN1 MP1 A}}}
} -returnCodes error -match glob -result {*does not start and end with a node*}

# ------------------------------------------------------------------
# Cell sources
# ------------------------------------------------------------------
test source-1 {a cell with no source fails} -body {
    bo::cell_source bo_nokit_1
} -returnCodes error -match glob -result {*no cell source*bo_nokit_1.tcl}

test source-2 {a cell name with a path fails} -body {
    bo::cell_source ../bo_fa_1
} -returnCodes error -match glob -result {*not a plain name*}

test source-3 {a cell with a source is found} -body {
    file tail [bo::cell_source bo_fa_1]
} -result {bo_fa_1.tcl}
