# ==========================================================================
# corners.test
# Corners read from the limits file
# ==========================================================================

set limits [file join $root signoff bo_stdcell.limits.toml]

proc limits_file {name lines} {
    makeFile [join $lines \n] $name
}

set typ_lines {
    {[[corner]]}
    {name    = "typ_1p20V_25C"}
    {process = "tt"}
    {vdd     = 1.2}
    {temp    = 25}
}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------
test read-corners-1 {the locked file gives both corners} -body {
    corners::read $limits
} -result {{name typ_1p20V_25C process tt vdd 1.2 temp 25 res typ cap typ hbt typ} {name slow_1p08V_125C process ss vdd 1.08 temp 125 res wcs cap wcs hbt typ}}

test read-corners-2 {a corner is found by name} -body {
    dict get [corners::get slow_1p08V_125C $limits] vdd
} -result 1.08

test read-corners-3 {an unknown corner name fails} -body {
    corners::get nocorner $limits
} -returnCodes error -match glob -result {*no corner named nocorner*}

test read-corners-4 {a line without an equals sign fails} -body {
    corners::read [limits_file garbled.toml [lreplace $typ_lines 3 3 {vdd 1.2}]]
} -returnCodes error -match glob -result {*garbled.toml line 4: cannot read 'vdd 1.2'*}

test read-corners-5 {a corner without vdd fails} -body {
    corners::read [limits_file no_vdd.toml [lreplace $typ_lines 3 3]]
} -returnCodes error -match glob -result {*no_vdd.toml has no vdd*}

test read-corners-6 {a file without a corner fails} -body {
    corners::read [limits_file no_corner.toml {{kind = "cells"} {[[spec]]} {min = 6}}]
} -returnCodes error -match glob -result {*no_corner.toml holds no*corner*}

test read-corners-7 {a missing file fails} -body {
    corners::read [file join [temporaryDirectory] absent.toml]
} -returnCodes error -match glob -result {*cannot read*absent.toml*}

# The number pattern takes any run of digits and points, so a value
# such as 1.2.0 is read as text and fails only where it is used.
test read-corners-8 {a number with two points fails} -body {
    corners::read [limits_file two_points.toml [lreplace $typ_lines 3 3 {vdd = 1.2.0}]]
} -returnCodes error -match glob -result {*two_points.toml line 4: cannot read*}

# ------------------------------------------------------------------
# Model sections
# ------------------------------------------------------------------
test models-1 {the slow corner's sections} -body {
    set lines [corners::model_lines [corners::get slow_1p08V_125C $limits] /opt/pdk]
    lmap line [lrange $lines 0 end-1] {lindex $line end}
} -result {mos_ss mos_ss res_wcs cap_wcs hbt_typ dio_ss}

test models-2 {both MOS libraries and the bond pad are included} -body {
    set lines [corners::model_lines [corners::get slow_1p08V_125C $limits] /opt/pdk]
    lmap line $lines {file tail [lindex $line 1]}
} -result {cornerMOSlv.lib cornerMOShv.lib cornerRES.lib cornerCAP.lib cornerHBT.lib cornerDIO.lib sg13g2_bondpad.lib}

test models-3 {an unknown process fails} -body {
    corners::model_lines {name zz_corner process zz vdd 1.2 temp 25 res typ cap typ hbt typ} /opt/pdk
} -returnCodes error -match glob -result {*process 'zz'*}
