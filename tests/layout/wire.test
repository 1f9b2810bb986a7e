# ==========================================================================
# wire.test
# Contacts, joins and rail drops
# ==========================================================================

proc small_row {name} {
    bo::widths {MN1 0.46 MP1 0.66 MN2 0.46 MP2 0.66 MN3 0.46 MP3 0.66}
    bo::cell $name 6 0.5 {
        {a/a {MN1 MP1 A} VSS/VDD {MN2 MP2 B} a/a {MN3 MP3 C} y/y}
    }
}

test rails-1 {an R1 contact next to a VSS drop fails} -body {
    small_row test_rails_1
    bo::pad R1 2
    bo::rails
} -returnCodes error -match glob -result {*VSS node*next to the R1 contact of column 2*}

test rails-2 {an R5 contact next to a VDD rise fails} -body {
    small_row test_rails_2
    bo::pad R5 1
    bo::rails
} -returnCodes error -match glob -result {*VDD node*next to the R5 contact of column 1*}

test rails-3 {contacts one column away from the drops pass} -body {
    small_row test_rails_3
    bo::pad R1 3
    bo::rails
} -result {}

test node-1 {a node reference that cannot be read fails} -body {
    small_row test_node_1
    bo::xnode 2
} -returnCodes error -match glob -result {*cannot read node reference 2*}

# ------------------------------------------------------------------
# Jumpers against the plan's tracks
# ------------------------------------------------------------------
test jumper-1 {a PMOS row 0.01 um too high under a JU jumper fails} -body {
    set saved $bo::plan(pmos_top)
    set bo::plan(pmos_top) 3.080
    try {
        small_row test_jumper_1
        bo::jumper JU {1 3}
    } finally {
        set bo::plan(pmos_top) $saved
    }
} -returnCodes error -match glob -result {*column 2 ends within 0.18 um of the JU jumper*}

test jumper-2 {a PMOS row at the limit under a JU jumper passes} -body {
    set saved $bo::plan(pmos_top)
    set bo::plan(pmos_top) 3.070
    try {
        small_row test_jumper_2
        bo::jumper JU {1 3}
    } finally {
        set bo::plan(pmos_top) $saved
    }
} -result {}

# ------------------------------------------------------------------
# Contact modes
# ------------------------------------------------------------------
proc mode_row {name modes} {
    bo::widths {MN1 0.46 MP1 0.66 MN2 0.46 MP2 0.66 MN3 0.46 MP3 0.66}
    bo::cell $name 6 0.5 {
        {a/a {MN1 MP1 A} VSS/VDD {MN2 MP2 B} a/a {MN3 MP3 C} y/y}
    } $modes
}

test contact-1 {a mode that is not known fails} -body {
    mode_row test_contact_1 {1> n middle}
} -returnCodes error -match glob -result {*mode middle is not full, low, high or none*}

test contact-2 {a side that is neither n nor p fails} -body {
    mode_row test_contact_2 {1> q low}
} -returnCodes error -match glob -result {*side q is neither n nor p*}

test contact-3 {modes that are not triples fail} -body {
    mode_row test_contact_3 {1> n}
} -returnCodes error -match glob -result {*read as node, side and mode*}

test contact-4 {kept cuts lie at the rail side, the channel side or nowhere} -body {
    mode_row test_contact_4 {1> n low 1> p high 2> n high 2> p low <1 n none}
    set result {}
    foreach {i side} {2 n 2 p 3 n 3 p 1 n 4 n} {
        set range {}
        foreach value [bo::contact_range $i $side] {
            lappend range [bo::fmt $value]
        }
        lappend result $range
    }
    set result
} -result {{0.910 1.070} {2.830 2.990} {1.070 1.230} {2.470 2.630} {} {0.910 1.230}}

test contact-5 {a VSS node that keeps only its channel-side cut fails} -body {
    mode_row test_contact_5 {1> n high}
    bo::rails
} -returnCodes error -match glob -result {*VSS node*keeps no cut beside its rail*}

test contact-6 {a VDD node that keeps its rail-side cut passes} -body {
    mode_row test_contact_6 {1> p high}
    bo::rails
} -result {}

# ------------------------------------------------------------------
# Gate contacts and Metal2 jumpers
# ------------------------------------------------------------------
test gate-1 {a gate contact 0.01 um into the poly space of the NMOS row fails} -body {
    small_row test_gate_1
    bo::gate_pad 2 1.43
} -returnCodes error -match glob -result {*lies outside the channel*}

test gate-2 {a gate contact at the edge of the channel passes} -body {
    small_row test_gate_2
    bo::gate_pad 2 1.44
} -result {1.135 1.440 1.395 1.600}

test gate-3 {a gate contact 0.01 um into the poly space of the PMOS row fails} -body {
    small_row test_gate_3
    bo::gate_pad 2 2.23
} -returnCodes error -match glob -result {*lies outside the channel*}

test m2-1 {a Metal2 jumper shorter than one via pitch fails} -body {
    small_row test_m2_1
    bo::m2_jumper a 1.0 1.0 1.40
} -returnCodes error -match glob -result {*shorter than one via pitch*}

test m2-2 {a Metal2 jumper is recorded with its net} -body {
    small_row test_m2_2
    bo::m2_jumper a 1.0 1.0 1.41
    set bo::jumpers
} -result {{a 1.000 1.000 1.410}}
