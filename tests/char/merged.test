# ==========================================================================
# merged.test
# Merged timing groups and failed side-state runs
# ==========================================================================

# ------------------------------------------------------------------
# Made-up run results
# ------------------------------------------------------------------
# Delays follow slew and load, scaled for a state or for one point of a
# state (B0_C1 or B0_C1/p3_0). Slews are 1.5 times the delay unless
# scaled on their own, so that states tie only where a test asks.
namespace eval fake {
    variable delay_scale {}
    variable slew_scale  {}
    variable corner {name typ_1p20V_25C process tt vdd 1.2 temp 25 res typ cap typ hbt typ}
}

proc fake::scale {table state tag} {
    set name [arcs::state_name $state]
    if {[dict exists $table $name/$tag]} {
        return [dict get $table $name/$tag]
    }
    if {[dict exists $table $name]} {
        return [dict get $table $name]
    }
    return 1.0
}

# Keys and values of one input edge at one point
proc fake::point {cell pin state i j edge vdd} {
    variable delay_scale
    variable slew_scale
    set tag p${i}_$j
    set load [expr {[lindex $decks::loads $j] * 1e-12}]
    set delay [expr {(40e-12 + 25e-12 * $i + 2e3 * $load) * [fake::scale $delay_scale $state $tag]}]
    set slew [expr {1.5 * $delay * [fake::scale $slew_scale $state $tag]}]

    set before [dict merge $state [list $pin [expr {$edge eq "rise" ? 0 : 1}]]]
    set after  [dict merge $state [list $pin [expr {$edge eq "rise" ? 1 : 0}]]]
    set energy 8e-15
    set values {}
    foreach {output expression} [dict get $cell outputs] {
        set start [expr {[functions::evaluate $expression $before] * $vdd}]
        set end   [expr {[functions::evaluate $expression $after] * $vdd}]
        if {$end > $start} {
            set energy [expr {$energy + $load * $vdd * $vdd}]
        }
        dict set values u_${edge}_$output $start
        dict set values v_${edge}_$output $end
    }
    dict set values q_$edge [expr {-$energy / $vdd}]
    dict set values qin_$edge [expr {($edge eq "rise" ? -2e-15 : 2e-15) * $vdd}]
    foreach {output sense} [arcs::response $cell $pin $state] {
        dict set values d_${edge}_$output $delay
        dict set values t_${edge}_$output $slew
        dict set values s_${edge}_$output [expr {2.0 * $delay}]
    }
    return $values
}

# Values of states of one pin at every point, as char::values gives
proc fake::data {cell pin states vdd} {
    set data {}
    foreach state $states {
        set values {}
        for {set i 0} {$i < [llength $decks::slews]} {incr i} {
            for {set j 0} {$j < [llength $decks::loads]} {incr j} {
                set keys [dict merge [fake::point $cell $pin $state $i $j rise $vdd] \
                    [fake::point $cell $pin $state $i $j fall $vdd]]
                dict set values p${i}_$j $keys
            }
        }
        dict set data [list $pin $state] $values
    }
    return $data
}

proc fake::write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Leakage and screening results of one cell under a fresh -build folder
proc fake::tree {folder name} {
    variable corner
    file delete -force $folder
    dict set char::options -build $folder
    array unset char::cache
    set cell [functions::cell $name]
    set vdd [dict get $corner vdd]

    set lines [list "Circuit: * $name, leakage in every input state"]
    set count 0
    foreach state [arcs::all_states [dict get $cell inputs]] {
        lappend lines "m [arcs::state_name $state] leak [format %e [expr {4e-11 + 1e-12 * [incr count]}]]"
        lappend lines "m [arcs::state_name $state] standby [format %e [expr {6e-11 + 1e-12 * $count}]]"
    }
    lappend lines "m end"
    fake::write [file join [char::run_folder $corner $name leakage] ngspice.out] $lines

    foreach pin [dict get $cell inputs] {
        set lines [list "Circuit: * $name, pin $pin"]
        foreach state [arcs::side_states [dict get $cell inputs] $pin] {
            foreach point [char::points screen] {
                lassign $point i j
                foreach edge {rise fall} {
                    dict for {key value} [fake::point $cell $pin $state $i $j $edge $vdd] {
                        lappend lines "m [arcs::state_name $state]/p${i}_$j $key [format %e $value]"
                    }
                }
            }
        }
        lappend lines "m end"
        fake::write [file join [char::run_folder $corner $name screen $pin] ngspice.out] $lines
    }
}

proc fake::screen_file {name pin} {
    variable corner
    file join [char::run_folder $corner $name screen $pin] ngspice.out
}

# Breaks one screening file as a failed run would
proc fake::spoil {path how {state ""}} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    switch -- $how {
        drop {
            set lines [lsearch -all -inline -not -glob $lines "m $state/*"]
        }
        empty {
            set index [lsearch -glob $lines "m $state/p2_2 d_*"]
            set lines [lreplace $lines $index $index [lrange [lindex $lines $index] 0 2]]
        }
        cut {
            set lines [lrange $lines 0 [expr {[llength $lines] / 2}]]
        }
        error {
            set lines [linsert $lines 5 "Error: no such vector v(x)"]
        }
    }
    fake::write $path $lines
}

proc fake::plan {name} {
    variable corner
    char::plan $corner $name
}

proc fake::reset {} {
    set fake::delay_scale {}
    set fake::slew_scale {}
}

set maj3 [functions::cell bo_maj3_1]
set pin_a_states {{B 0 C 1} {B 1 C 0}}

# ------------------------------------------------------------------
# Table of a merged group
# ------------------------------------------------------------------
# slow is the slower state at every point but p3_0, where other is.
# Returns the points whose delay or slew is not the expected state's.
proc table_misses {slow other} {
    global maj3 pin_a_states
    set fake::delay_scale [dict create [arcs::state_name $slow] 1.2 \
        [arcs::state_name $other]/p3_0 1.5]
    set data [fake::data $maj3 A $pin_a_states 1.2]
    fake::reset

    set misses {}
    foreach edge {rise fall} {
        set rows [lmap state $pin_a_states {
            list $state [dict get $data [list A $state] [char::middle_tag] d_${edge}_X]}]
        set main [choose::slowest $rows]
        if {$main ne $slow} {
            lappend misses "main $edge"
        }
        set group [dict create output X pin A sense positive_unate \
            states $pin_a_states main [dict create $edge $main]]
        lassign [char::timing_tables $data $maj3 $group $edge] delays slews
        for {set i 0} {$i < 5} {incr i} {
            for {set j 0} {$j < 5} {incr j} {
                set state [expr {$i == 3 && $j == 0 ? $other : $slow}]
                set keys [dict get $data [list A $state] p${i}_$j]
                if {[lindex $delays $i $j] != [dict get $keys d_${edge}_X] * 1e9
                        || [lindex $slews $i $j] != [dict get $keys t_${edge}_X] * 1e9} {
                    lappend misses "$edge p${i}_$j"
                }
            }
        }
    }
    return $misses
}

test table-1 {the table follows B0_C1 when it is slower} -body {
    table_misses {B 0 C 1} {B 1 C 0}
} -result {}

test table-2 {the table follows B1_C0 when it is slower} -body {
    table_misses {B 1 C 0} {B 0 C 1}
} -result {}

test table-3 {the first column takes the slower state point by point} -body {
    set fake::delay_scale {B0_C1 1.2 B1_C0/p3_0 1.5}
    set data [fake::data $maj3 A $pin_a_states 1.2]
    fake::reset
    set group [dict create output X pin A sense positive_unate \
        states $pin_a_states main {rise {B 0 C 1}}]
    set delays [lindex [char::timing_tables $data $maj3 $group rise] 0]
    list [expr {[lindex $delays 3 0] == [dict get $data {A {B 1 C 0}} p3_0 d_rise_X] * 1e9}] \
        [expr {[lindex $delays 2 0] == [dict get $data {A {B 0 C 1}} p2_0 d_rise_X] * 1e9}]
} -result {1 1}

# ------------------------------------------------------------------
# Plan from screening results
# ------------------------------------------------------------------
proc group_of {plan pin} {
    lmap group [dict get $plan timing] {
        expr {[dict get $group pin] eq $pin ? $group : [continue]}
    }
}

test plan-1 {every side state of a group stays in the plan} -body {
    fake::tree [file join [temporaryDirectory] plan-1] bo_maj3_1
    set plan [fake::plan bo_maj3_1]
    lmap group [dict get $plan timing] {llength [dict get $group states]}
} -result {2 2 2}

test plan-2 {the main state is B0_C1 when it is slower at p2_2} -body {
    set fake::delay_scale {B0_C1 1.2}
    fake::tree [file join [temporaryDirectory] plan-2] bo_maj3_1
    fake::reset
    set group [lindex [group_of [fake::plan bo_maj3_1] A] 0]
    dict get $group main
} -result {rise {B 0 C 1} fall {B 0 C 1}}

test plan-3 {the main state is B1_C0 when it is slower at p2_2} -body {
    set fake::delay_scale {B1_C0 1.2}
    fake::tree [file join [temporaryDirectory] plan-3] bo_maj3_1
    fake::reset
    set group [lindex [group_of [fake::plan bo_maj3_1] A] 0]
    dict get $group main
} -result {rise {B 1 C 0} fall {B 1 C 0}}

test plan-4 {tied states with unlike slews split the group} -body {
    set fake::delay_scale {B1_C0 1.005}
    set fake::slew_scale {B1_C0 1.3}
    fake::tree [file join [temporaryDirectory] plan-4] bo_maj3_1
    fake::reset
    lmap group [group_of [fake::plan bo_maj3_1] A] {dict get $group states}
} -result {{{B 0 C 1}} {{B 1 C 0}}}

test plan-5 {states 10 % apart with unlike slews stay merged} -body {
    set fake::delay_scale {B1_C0 1.1}
    set fake::slew_scale {B1_C0 1.3}
    fake::tree [file join [temporaryDirectory] plan-5] bo_maj3_1
    fake::reset
    llength [group_of [fake::plan bo_maj3_1] A]
} -result 1

# ------------------------------------------------------------------
# Failed side-state runs
# ------------------------------------------------------------------
# char::values leaves out a state that has no line in the file, so the
# plan fails later on a missing value without naming the file, and a
# state of no group is not missed at all.
test failed-1 {a state missing from the screening file fails, naming it} -body {
    fake::tree [file join [temporaryDirectory] failed-1] bo_maj3_1
    fake::spoil [fake::screen_file bo_maj3_1 A] drop B0_C1
    fake::plan bo_maj3_1
} -returnCodes error -match glob -result {*screen-A/ngspice.out*B0_C1*}

test failed-2 {a state of no group missing from its file fails} -body {
    fake::tree [file join [temporaryDirectory] failed-2] bo_maj3_1
    fake::spoil [fake::screen_file bo_maj3_1 A] drop B0_C0
    char::values $fake::corner bo_maj3_1 A {B 0 C 0}
} -returnCodes error -match glob -result {*screen-A/ngspice.out*B0_C0*}

test failed-3 {a state missing from its file still fails the plan} -body {
    fake::tree [file join [temporaryDirectory] failed-3] bo_maj3_1
    fake::spoil [fake::screen_file bo_maj3_1 A] drop B0_C1
    fake::plan bo_maj3_1
} -returnCodes error -match glob -result {*B0_C1*}

test failed-4 {an empty value of a failed measure fails} -body {
    fake::tree [file join [temporaryDirectory] failed-4] bo_maj3_1
    fake::spoil [fake::screen_file bo_maj3_1 A] empty B0_C1
    fake::plan bo_maj3_1
} -returnCodes error -match glob -result {*screen-A/ngspice.out line *: cannot read 'm B0_C1/p2_2 d_*'}

test failed-5 {a file cut before its last line fails} -body {
    fake::tree [file join [temporaryDirectory] failed-5] bo_maj3_1
    fake::spoil [fake::screen_file bo_maj3_1 A] cut
    fake::plan bo_maj3_1
} -returnCodes error -match glob -result {*screen-A/ngspice.out stops before its last line}

test failed-6 {an ngspice error line fails} -body {
    fake::tree [file join [temporaryDirectory] failed-6] bo_maj3_1
    fake::spoil [fake::screen_file bo_maj3_1 A] error
    fake::plan bo_maj3_1
} -returnCodes error -match glob -result {*screen-A/ngspice.out line 6: Error: no such vector*}

test failed-7 {a missing screening file fails} -body {
    fake::tree [file join [temporaryDirectory] failed-7] bo_maj3_1
    file delete [fake::screen_file bo_maj3_1 C]
    fake::plan bo_maj3_1
} -returnCodes error -match glob -result {*screen-C/ngspice.out is missing*}
