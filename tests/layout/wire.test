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

test link-1 {a join of two different nets fails} -body {
    small_row test_link_1
    bo::link n <1 3>
} -returnCodes error -match glob -result {*links a to y*}

test link-2 {a join of one net passes} -body {
    small_row test_link_2
    bo::link n <1 2>
} -result {}

test node-1 {a node reference that cannot be read fails} -body {
    small_row test_node_1
    bo::xnode 2
} -returnCodes error -match glob -result {*cannot read node reference 2*}

test bridge-1 {a bridge over a column fails} -body {
    small_row test_bridge_1
    bo::bridge 1 3
} -returnCodes error -match glob -result {*neighbouring columns*}

test pin-1 {a pin contact that has no room to grow fails} -body {
    bo::widths {MN1 0.64 MP1 0.66 MN2 0.64 MP2 0.66 MN3 0.64 MP3 0.66 MN4 0.64 MP4 0.66}
    bo::cell test_pin_1 6 0.5 {
        {a/a {MN1 MP1 A} VSS/VDD {MN2 MP2 B} a/a {MN3 MP3 C} y/y {MN4 MP4 D} VSS/VDD}
    }
    bo::pin_pad R1 2
} -returnCodes error -match glob -result {*pin contact of column 2*VSS drop*}

test pin-2 {a pin contact with room grows sideways to the minimum area} -body {
    bo::widths {MN1 0.64 MP1 0.66 MN2 0.64 MP2 0.66 MN3 0.64 MP3 0.66 MN4 0.64 MP4 0.66}
    bo::cell test_pin_2 6 0.5 {
        {a/a {MN1 MP1 A} VSS/VDD {MN2 MP2 B} a/a {MN3 MP3 C} y/y {MN4 MP4 D} VSS/VDD}
    }
    lassign [bo::pin_pad R1 3] x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1) >= 0.09}
} -result 1

test jumper-1 {a PMOS 0.02 um too wide under a JU jumper fails} -body {
    bo::widths {MN1 0.46 MP1 0.66 MN2 0.46 MP2 0.88 MN3 0.46 MP3 0.66}
    bo::cell test_jumper_1 6 0.5 {
        {a/a {MN1 MP1 A} VSS/VDD {MN2 MP2 B} a/a {MN3 MP3 A} y/y}
    }
    bo::jumper JU {1 3}
} -returnCodes error -match glob -result {*column 2 ends within 0.18 um of the JU jumper*}

test jumper-2 {the widest PMOS under a JU jumper passes} -body {
    bo::widths {MN1 0.46 MP1 0.66 MN2 0.46 MP2 0.86 MN3 0.46 MP3 0.66}
    bo::cell test_jumper_2 6 0.5 {
        {a/a {MN1 MP1 A} VSS/VDD {MN2 MP2 B} a/a {MN3 MP3 A} y/y}
    }
    bo::jumper JU {1 3}
} -result {}
