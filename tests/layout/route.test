# ==========================================================================
# route.test
# PMOS joins under a VDD node
# ==========================================================================

proc join_row {name wp modes} {
    bo::widths [list MN1 0.46 MP1 $wp MN2 0.46 MP2 $wp MN3 0.46 MP3 $wp]
    bo::cell $name 6 0.5 {
        {VSS/p1 {MN1 MP1 A} n1/VDD {MN2 MP2 B} y/p1 {MN3 MP3 C} VSS/y}
    } $modes
}

test p-join-1 {a join under the VDD cut at the narrowest PMOS passes} -body {
    join_row test_p_join_1 0.64 {1> p high}
    bo::p_join <1 2>
} -result {0.355 2.490 1.665 2.650}

test p-join-2 {a PMOS 0.01 um narrower brings the join within 0.18 um of the VDD cut} -body {
    join_row test_p_join_2 0.63 {1> p high}
    bo::p_join <1 2>
} -returnCodes error -match glob -result {*passes within 0.180 um of the cut at x = 1.010*}

test p-join-3 {a VDD node that keeps its whole stripe fails at any width} -body {
    join_row test_p_join_3 1.00 {}
    bo::p_join <1 2>
} -returnCodes error -match glob -result {*passes within 0.180 um of the cut*}

test p-join-4 {an end node that keeps no cut fails} -body {
    join_row test_p_join_4 0.86 {1> p high <1 p none}
    bo::p_join <1 2>
} -returnCodes error -match glob -result {*keeps no cut for the join*}

test p-join-5 {a join of two nets fails} -body {
    join_row test_p_join_5 0.86 {1> p high}
    bo::p_join <1 3>
} -returnCodes error -match glob -result {*joins p1 to y*}

test p-join-6 {a join written right to left fails} -body {
    join_row test_p_join_6 0.86 {1> p high}
    bo::p_join 2> <1
} -returnCodes error -match glob -result {*does not run left to right*}

test p-join-7 {an end node whose cut lies above the join fails} -body {
    join_row test_p_join_7 1.00 {1> p high 2> p high}
    bo::p_join <1 2>
} -returnCodes error -match glob -result {*misses the cut of the node at x = 1.520*}
