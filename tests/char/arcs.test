# ==========================================================================
# arcs.test
# Timing groups and their conditions
# ==========================================================================

proc find_group {groups output pin sense} {
    foreach group $groups {
        if {[dict get $group output] eq $output && [dict get $group pin] eq $pin
                && [dict get $group sense] eq $sense} {
            return $group
        }
    }
    error "no group $output $pin $sense"
}

# ------------------------------------------------------------------
# Group count
# ------------------------------------------------------------------
test groups-1 {bo_fa_1 has nine groups} -body {
    llength [arcs::groups [functions::cell bo_fa_1]]
} -result 9

test groups-2 {bo_maj3_1 has three groups} -body {
    llength [arcs::groups [functions::cell bo_maj3_1]]
} -result 3

test groups-3 {bo_ha_1 has four S groups and two CO groups, each over one side state} -body {
    lmap group [arcs::groups [functions::cell bo_ha_1]] {
        list [dict get $group output] [dict get $group pin] [dict get $group when]
    }
} -result {{S A !B} {S A B} {S B !A} {S B A} {CO A B} {CO B A}}

# ------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------
test when-1 {A to S falling in bo_fa_1} -body {
    set group [find_group [arcs::groups [functions::cell bo_fa_1]] S A negative_unate]
    list [dict get $group when] [dict get $group sdf_cond]
} -result {(!B&CI)|(B&!CI) {(B == 1'b0 && CI == 1'b1) || (B == 1'b1 && CI == 1'b0)}}

test when-2 {B to X in bo_maj3_1} -body {
    set group [find_group [arcs::groups [functions::cell bo_maj3_1]] X B positive_unate]
    list [dict get $group when] [dict get $group sdf_cond]
} -result {(!A&C)|(A&!C) {(A == 1'b0 && C == 1'b1) || (A == 1'b1 && C == 1'b0)}}

test when-3 {a group over every side state has no condition} -body {
    set inverter {ports {Y A} inputs {A} outputs {Y {!A}}}
    arcs::groups $inverter
} -result {{output Y pin A sense negative_unate states {{}} when {} sdf_cond {}}}

test when-4 {a group of one state has a bare condition} -body {
    set nand {ports {Y A B} inputs {A B} outputs {Y {!(A & B)}}}
    set group [find_group [arcs::groups $nand] Y A negative_unate]
    list [dict get $group when] [dict get $group sdf_cond]
} -result {B {B == 1'b1}}
