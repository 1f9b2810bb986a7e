# ==========================================================================
# decks.tcl
# ngspice decks for one input pin
# ==========================================================================

namespace eval decks {
    # Table indices, ns and pF
    variable slews  {0.0186 0.0966 0.3294 0.6408 1.263}
    variable loads  {0.001 0.0234 0.0648 0.108 0.18}
    variable screen {2 2}

    # Edge timing, ns and ns per pF
    variable lead       0.05
    variable settle     0.30
    variable settle_pf  24.0
    variable slow_scale 1.5

    # Steps, ns, and shares of the ramp and the window
    variable step_least  0.010
    variable step_ramp   50.0
    variable step_window 100.0
}

# ------------------------------------------------------------------
# Timing of one point
# ------------------------------------------------------------------
# Each transient holds one input edge, which starts at lead from the
# operating point, and a window that holds the ramp and the output's
# settling. Windows scale with the load, and the slow corner gets half
# as much again. The characteriser checks the end of each window, so a
# window that is too short fails the run.
proc decks::window {slew load vdd} {
    variable settle
    variable settle_pf
    variable slow_scale
    set scale [expr {$vdd < 1.15 ? $slow_scale : 1.0}]
    set ramp [expr {$slew / 0.6}]
    return [expr {$ramp + $scale * ($settle + $settle_pf * $load)}]
}

# Largest time step: at least step_least, so that fast edges are
# resolved, and a share of the ramp and of the window, so that long
# transients do not run at the fast edges' step.
proc decks::step {slew window} {
    variable step_least
    variable step_ramp
    variable step_window
    set ramp [expr {$slew / 0.6}]
    return [expr {max($step_least, $ramp / $step_ramp, $window / $step_window)}]
}

# ------------------------------------------------------------------
# Models and circuit
# ------------------------------------------------------------------
# Title, the corner's model sections, the cell and its supplies, DC
# sources on the inputs and a load on every output. The input pin, if
# one is given, gets a PWL source that each transient alters.
proc decks::circuit {run title pin} {
    set name   [dict get $run cell]
    set cell   [functions::cell $name]
    set corner [dict get $run corner]
    set ports  [decks::subckt_ports [dict get $run netlist] $name]

    set lines [list "* $title"]
    lappend lines {*}[corners::model_lines $corner [dict get $run pdk_root]]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include [dict get $run netlist]"
    lappend lines ""
    lappend lines "Vvdd vdd 0 [dict get $corner vdd]"
    lappend lines "Vvss vss 0 0"
    foreach input [dict get $cell inputs] {
        set node [string tolower $input]
        set source [expr {$input eq $pin ? "pwl(0 0 1 0)" : 0}]
        lappend lines "V$node $node 0 $source"
    }
    foreach {output expression} [dict get $cell outputs] {
        set node [string tolower $output]
        lappend lines "Cload_$node $node 0 1f"
    }
    set nodes [lmap port $ports {string tolower $port}]
    lappend lines "Xdut [join $nodes] $name"
    return $lines
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
# run holds: cell (its name), pin, points (a list of {i j edge state},
# one transient each, state a dict of the other inputs), netlist,
# corner and pdk_root. Every value is printed as "m STATE/POINT NAME
# VALUE" for the characteriser.
proc decks::write {path run} {
    variable slews
    variable loads
    variable lead

    set name    [dict get $run cell]
    set cell    [functions::cell $name]
    set pin     [dict get $run pin]
    set corner  [dict get $run corner]
    set vdd     [dict get $corner vdd]
    set lines [decks::circuit $run "$name, pin $pin, [dict get $corner name]" $pin]
    lappend lines ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9"
    lappend lines ""

    # Transients
    lappend lines ".control"
    lappend lines "set num_threads=1"
    set half [expr {$vdd / 2.0}]
    set low  [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set node_in [string tolower $pin]
    foreach point [dict get $run points] {
        lassign $point i j edge state
        if {$edge ni {rise fall}} {
            error "decks: edge must be rise or fall, not '$edge'"
        }
        set response [arcs::response $cell $pin $state]
        set slew [lindex $slews $i]
        set load [lindex $loads $j]
        set ramp [expr {$slew / 0.6}]
        set window [decks::window $slew $load $vdd]
        set from_ns [decks::ns $lead]
        set to_ns   [decks::ns [expr {$lead + $window}]]
        set at_end  [decks::ns [expr {$lead + $window - 0.001}]]
        set tag [arcs::state_name $state]/p${i}_$j
        lappend lines "* [arcs::state_name $state], point $i $j, input $edge: slew $slew ns, load $load pF"
        foreach input [dict get $cell inputs] {
            if {$input ne $pin} {
                set level [expr {[dict get $state $input] ? $vdd : 0}]
                lappend lines "alter v[string tolower $input] = $level"
            }
        }
        # Sources and loads are altered in place, because reset would
        # parse the whole netlist and its models again for each point.
        set v0 [expr {$edge eq "rise" ? 0 : $vdd}]
        set v1 [expr {$edge eq "rise" ? $vdd : 0}]
        set wave [list 0 $v0 [decks::ns $lead] $v0 [decks::ns [expr {$lead + $ramp}]] $v1]
        lappend lines "alter @v$node_in\[pwl\] = \[ $wave \]"
        foreach {output expression} [dict get $cell outputs] {
            lappend lines "alter cload_[string tolower $output] = ${load}p"
        }
        lappend lines "tran [decks::ns [decks::step $slew $window]] $to_ns"

        # Supply and input charge over the window
        lappend lines "meas tran q_$edge integ i(vvdd) from=$from_ns to=$to_ns"
        lappend lines "meas tran qin_$edge integ i(v$node_in) from=$from_ns to=$to_ns"
        foreach key {q qin} {
            lappend lines "echo \"m $tag ${key}_$edge \$&${key}_$edge\""
        }

        # Delay, transition and settling of each output that switches
        foreach {output sense} $response {
            set node [string tolower $output]
            set out_edge [arcs::output_edge $sense $edge]
            set key ${edge}_$output
            lappend lines "meas tran d_$key trig v($node_in) val=$half td=$from_ns $edge=1\
                targ v($node) val=$half td=$from_ns $out_edge=1"
            if {$out_edge eq "rise"} {
                lappend lines "meas tran t_$key trig v($node) val=$low td=$from_ns rise=1\
                    targ v($node) val=$high td=$from_ns rise=1"
            } else {
                lappend lines "meas tran t_$key trig v($node) val=$high td=$from_ns fall=1\
                    targ v($node) val=$low td=$from_ns fall=1"
            }
            set near [expr {$out_edge eq "rise" ? 0.98 * $vdd : 0.02 * $vdd}]
            lappend lines "meas tran s_$key when v($node)=$near td=$from_ns $out_edge=1"
            foreach measure {d t s} {
                lappend lines "echo \"m $tag ${measure}_$key \$&${measure}_$key\""
            }
        }

        # Every output at the window's start and end
        foreach {output expression} [dict get $cell outputs] {
            set node [string tolower $output]
            set key ${edge}_$output
            lappend lines "meas tran u_$key find v($node) at=$from_ns"
            lappend lines "meas tran v_$key find v($node) at=$at_end"
            lappend lines "echo \"m $tag u_$key \$&u_$key\""
            lappend lines "echo \"m $tag v_$key \$&v_$key\""
        }
        lappend lines "destroy all"
    }
    decks::finish $path $lines
}

proc decks::ns {value} {
    return [format %.6gn $value]
}

# Port order from the netlist's .subckt line
proc decks::subckt_ports {netlist name} {
    if {![file readable $netlist]} {
        error "decks: cannot read $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" [string trim $line] -> ports]} {
            return $ports
        }
    }
    error "decks: $netlist has no .subckt $name"
}

# ------------------------------------------------------------------
# Leakage deck
# ------------------------------------------------------------------
# One operating point for each input state. The supply's power is
# printed as "m STATE leak WATTS", and the power from every source, the
# supply and each input held high, as "m STATE standby WATTS". Liberty
# takes the second, as the kit's Liberty counts the inputs' gate current;
# the energy tables take the first off the supply's charge.
proc decks::write_leakage {path run} {
    set name    [dict get $run cell]
    set cell    [functions::cell $name]
    set corner  [dict get $run corner]
    set vdd     [dict get $corner vdd]
    set lines [decks::circuit $run "$name, leakage in every input state, [dict get $corner name]" ""]
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    foreach state [arcs::all_states [dict get $cell inputs]] {
        dict for {input value} $state {
            lappend lines "alter v[string tolower $input] = [expr {$value ? $vdd : 0}]"
        }
        lappend lines "op"
        lappend lines "let leak = -i(vvdd) * $vdd"
        set standby "leak"
        dict for {input value} $state {
            if {$value} {
                append standby " - i(v[string tolower $input]) * $vdd"
            }
        }
        lappend lines "let standby = $standby"
        lappend lines "echo \"m [arcs::state_name $state] leak \$&leak\""
        lappend lines "echo \"m [arcs::state_name $state] standby \$&standby\""
        lappend lines "destroy all"
    }
    decks::finish $path $lines
}

# ------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------
# The last line printed marks a run that reached its end
proc decks::finish {path lines} {
    lappend lines "echo \"m end\"" quit .endc .end
    decks::save $path $lines
}

# A deck is rewritten only when its text changes, so that make runs
# again only the simulations whose decks changed.
proc decks::save {path lines} {
    set text "[join $lines \n]\n"
    if {[file exists $path]} {
        set channel [open $path]
        set old [read $channel]
        close $channel
        if {$old eq $text} {
            return 0
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return 1
}
