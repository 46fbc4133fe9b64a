# Decks of the characteriser

namespace eval jobs {
    # Table grid: input slew in ns, output load in pF
    variable slews {0.02 0.08 0.25 0.6 1.5}
    variable loads {0.001 0.005 0.015 0.04 0.1}

    # Constraint grid: slew in ns of the constrained and related pins. Each constraint is searched
    # at both ends of the load range, because the Liberty gives it no load index.
    variable constraint_slews {0.02 0.6}
    variable constraint_loads {0.001 0.1}

    # Outputs are held by a pull until this time, and edges start after it
    variable release 0.2e-9
    variable start 0.4e-9

    # Pull strength in siemens
    variable pull 0.01

    # Searches: brackets in ns, widenings and halvings
    variable bracket {-0.5 1.0}
    variable pulse_bracket {0.001 1.0}
    variable widen 2
    variable steps 10
}

# Guess an output's 20 to 80% slew in seconds from its load, as drawn cells of this size give
proc jobs::slew_guess {load} {
    return [expr {(0.04 + 5.5 * $load) * 1e-9}]
}

# Give the time for the output to settle after an input edge has ended, in seconds
proc jobs::settle {load} {
    return [expr {0.5e-9 + 6.0 * [slew_guess $load]}]
}

# Give the step and largest step of a run: a tenth of its fastest edge
proc jobs::steps {fastest} {
    set largest [expr {max(1e-12, min(25e-12, $fastest / 10.0))}]
    return [list [format %.4g $largest] [format %.4g $largest]]
}

# Write the sources that hold a state, with a pull on each output
proc jobs::sources {cell state vdd} {
    variable release
    variable pull
    set lines {}
    foreach pin [dict get $cell inputs] {
        set node [string tolower $pin]
        lappend lines "v$node $node 0 pwl([measure::pwl [dict get $state $pin] $vdd {}])"
    }
    foreach pin [dict get $cell outputs] {
        set node [string tolower $pin]
        set level [expr {[dict get $state $pin] ? $vdd : 0}]
        set end [expr {$release - 0.1e-9}]
        lappend lines "vpull_$node pull_$node 0 pwl(0 $pull $end $pull $release 0 1 0)" \
            "vset_$node set_$node 0 $level" \
            "bpull_$node $node 0 i=v(pull_$node)*(v($node)-v(set_$node))" \
            "cload_$node $node 0 1f"
    }

    # Pull named inner nodes too, where the outputs alone cannot set the state
    dict for {inner level} [inner_levels $cell $state] {
        set end [expr {$release - 0.1e-9}]
        lappend lines "vpull_$inner pull_$inner 0 pwl(0 $pull $end $pull $release 0 1 0)" \
            "vset_$inner set_$inner 0 [expr {$level ? $vdd : 0}]" \
            "bpull_$inner xdut.$inner 0 i=v(pull_$inner)*(v(xdut.$inner)-v(set_$inner))"
    }
    return [join $lines \n]
}

# Give the level of each inner node in a state, keyed by its lower-case name
proc jobs::inner_levels {cell state} {
    set levels [dict create]
    dict for {node pin} [dict get $cell inner] {
        set level [dict get $state [string trimleft $pin !]]
        if {[string index $pin 0] eq "!"} {
            set level [expr {!$level}]
        }
        dict set levels [string tolower $node] $level
    }
    return $levels
}

# Write the alter lines that set every pull to a state
proc jobs::hold {cell state vdd} {
    set lines {}
    foreach pin [dict get $cell inputs] {
        set node [string tolower $pin]
        lappend lines "alter @v$node\[pwl\] = \[ [measure::pwl [dict get $state $pin] $vdd {}] \]"
    }
    foreach pin [dict get $cell outputs] {
        set node [string tolower $pin]
        lappend lines "alter vset_$node = [expr {[dict get $state $pin] ? $vdd : 0}]"
    }
    dict for {inner level} [inner_levels $cell $state] {
        lappend lines "alter vset_$inner = [expr {$level ? $vdd : 0}]"
    }
    return $lines
}

# Write a whole deck around its control lines
proc jobs::deck {title corner netlist cell state control} {
    set vdd [dict get $corner vdd]
    return [join [list \
        [ngspice::header $title $corner $netlist [dict get $cell name]] \
        [sources $cell $state $vdd] \
        ".control" \
        "set num_threads=1" \
        {*}$control \
        "echo \"$ngspice::marker\"" \
        "quit" \
        ".endc" \
        ".end" ""] \n]
}

# Delay table of one arc edge from one side state
proc jobs::table {corner netlist cell arc edge state} {
    variable slews
    variable loads
    variable start
    set vdd [dict get $corner vdd]
    set pin [dict get $arc related]
    set node [string tolower $pin]
    set out [string tolower [dict get $arc output]]
    set pin_edge [expr {[dict get $state $pin] ? "fall" : "rise"}]
    set after [expr {$start - 10e-12}]

    set control [hold $cell $state $vdd]
    set names {}
    set windows {}
    foreach slew $slews i [lsearch -all $slews *] {
        foreach load $loads j [lsearch -all $loads *] {
            set ramp [measure::ramp [expr {$slew * 1e-9}]]
            set stop [expr {$start + $ramp + [settle $load]}]
            lassign [steps [expr {min($ramp, [slew_guess $load])}]] step largest
            lappend control \
                "alter @v$node\[pwl\] = \[ [measure::pwl [dict get $state $pin] $vdd [list $start [expr {$slew * 1e-9}]]] \]" \
                "alter cload_$out = [format %.4g [expr {$load * 1e-12}]]" \
                "tran $step [format %.6g $stop] 0 $largest" \
                [measure::delay d_${i}_$j $node $pin_edge $out $edge $vdd $after] \
                [measure::slew s_${i}_$j $out $edge $vdd $after] \
                [measure::charge e_${i}_$j vvdd $start [format %.6g $stop]] \
                [measure::current l_${i}_$j vvdd 0.3e-9 0.38e-9] \
                [measure::charge c_${i}_$j v$node $start [format %.6g $stop]] \
                "destroy all"
            lappend names d_${i}_$j s_${i}_$j e_${i}_$j l_${i}_$j c_${i}_$j
            dict set windows ${i}_$j [expr {$stop - $start}]
        }
    }
    set title "[dict get $cell name] [dict get $arc related] to [dict get $arc output] $edge from {$state}"
    return [list [deck $title $corner $netlist $cell $state $control] $names $windows]
}

# Give a table's figures from a run: delay and slew in ns, energy in pJ, input charge in pC
proc jobs::table_figures {results windows vdd edge} {
    variable slews
    variable loads
    set figures [dict create]
    foreach slew $slews i [lsearch -all $slews *] {
        foreach load $loads j [lsearch -all $loads *] {
            set point ${i}_$j
            foreach name {d s e l c} {
                if {![dict exists $results ${name}_$point]} {
                    error "jobs: the table has no point $name at slew $slew, load $load"
                }
                set $name [dict get $results ${name}_$point]
            }
            set window [dict get $windows $point]
            if {$d <= 0 || $s <= 0} {
                error "jobs: delay $d or slew $s at slew $slew, load $load is not above zero"
            }

            # Take the supply's energy less leakage, and less the load's charge on a rising output
            set energy [expr {-$vdd * ($e - $l * $window)}]
            if {$edge eq "rise"} {
                set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
            }
            dict set figures $point [dict create delay [expr {$d * 1e9}] slew [expr {$s * 1e9}] \
                energy [expr {$energy * 1e12}] charge [expr {abs($c) * 1e12}]]
        }
    }
    return $figures
}

# Input edges that leave the outputs alone, from each state and at each slew
proc jobs::quiet {corner netlist cell pin states} {
    variable slews
    variable start
    set vdd [dict get $corner vdd]
    set node [string tolower $pin]
    set control {}
    set names {}
    set windows {}
    foreach state $states k [lsearch -all $states *] {
        foreach slew $slews i [lsearch -all $slews *] {
            set ramp [measure::ramp [expr {$slew * 1e-9}]]
            set back [expr {$start + $ramp + 1e-9}]
            set stop [expr {$back + $ramp + 1e-9}]
            lassign [steps [expr {min($ramp, [slew_guess 0.001])}]] step largest
            set level [dict get $state $pin]
            set first [expr {$level ? "fall" : "rise"}]
            lappend control {*}[hold $cell $state $vdd] \
                "alter @v$node\[pwl\] = \[ [measure::pwl $level $vdd [list $start [expr {$slew * 1e-9}] \
                    $back [expr {$slew * 1e-9}]]] \]" \
                "tran $step [format %.6g $stop] 0 $largest" \
                [measure::charge e1_${k}_$i vvdd $start [format %.6g $back]] \
                [measure::charge e2_${k}_$i vvdd [format %.6g $back] [format %.6g $stop]] \
                [measure::charge c1_${k}_$i v$node $start [format %.6g $back]] \
                [measure::charge c2_${k}_$i v$node [format %.6g $back] [format %.6g $stop]] \
                [measure::current l_${k}_$i vvdd 0.3e-9 0.38e-9]
            lappend names e1_${k}_$i e2_${k}_$i c1_${k}_$i c2_${k}_$i l_${k}_$i
            foreach output [dict get $cell outputs] {
                set out [string tolower $output]
                lappend control \
                    [measure::extreme hi_${out}_${k}_$i max $out 0.3e-9 [format %.6g $stop]] \
                    [measure::extreme lo_${out}_${k}_$i min $out 0.3e-9 [format %.6g $stop]]
                lappend names hi_${out}_${k}_$i lo_${out}_${k}_$i
            }
            lappend control "destroy all"
            dict set windows ${k}_$i [list $first [expr {$back - $start}] [expr {$stop - $back}]]
        }
    }
    set title "[dict get $cell name] $pin edges that leave the outputs alone"
    return [list [deck $title $corner $netlist $cell [lindex $states 0] $control] $names $windows]
}

# Give each quiet edge's energy in pJ and input charge in pC, per state and slew
proc jobs::quiet_figures {cell results windows states vdd} {
    variable slews
    set figures [dict create]
    foreach state $states k [lsearch -all $states *] {
        foreach slew $slews i [lsearch -all $slews *] {
            set point ${k}_$i
            lassign [dict get $windows $point] first window1 window2
            set second [expr {$first eq "rise" ? "fall" : "rise"}]

            # Refuse a state in which an output moves
            foreach output [dict get $cell outputs] {
                set out [string tolower $output]
                set held [expr {[dict get $state $output] ? $vdd : 0.0}]
                foreach kind {hi lo} {
                    set value [dict get $results ${kind}_${out}_$point]
                    if {abs($value - $held) > 0.1 * $vdd} {
                        error "jobs: $output reaches $value V from state {$state}, which must leave it alone"
                    }
                }
            }
            set l [dict get $results l_$point]
            dict set figures $point $first [dict create \
                energy [expr {-$vdd * ([dict get $results e1_$point] - $l * $window1) * 1e12}] \
                charge [expr {abs([dict get $results c1_$point]) * 1e12}]]
            dict set figures $point $second [dict create \
                energy [expr {-$vdd * ([dict get $results e2_$point] - $l * $window2) * 1e12}] \
                charge [expr {abs([dict get $results c2_$point]) * 1e12}]]
        }
    }
    return $figures
}

# Leakage of every state: the average current of each source, after the pulls let go
proc jobs::leakage {corner netlist cell states} {
    set vdd [dict get $corner vdd]
    set control {}
    set names {}
    set sources [concat vdd [lmap pin [dict get $cell inputs] {string tolower $pin}]]
    foreach state $states k [lsearch -all $states *] {
        lappend control {*}[hold $cell $state $vdd] "tran 20p 4n 0 20p"
        foreach source $sources {
            lappend control [measure::current i_${source}_$k v$source 3e-9 4e-9]
            lappend names i_${source}_$k
        }
        foreach output [dict get $cell outputs] {
            set out [string tolower $output]
            lappend control [measure::level v_${out}_$k $out 3.99e-9]
            lappend names v_${out}_$k
        }
        lappend control "destroy all"
    }
    set title "[dict get $cell name] leakage in every state"
    return [list [deck $title $corner $netlist $cell [lindex $states 0] $control] $names {}]
}

# Give the power in pW that all sources deliver in each state
proc jobs::leakage_figures {cell results states vdd} {
    set figures {}
    foreach state $states k [lsearch -all $states *] {
        foreach output [dict get $cell outputs] {
            set out [string tolower $output]
            set held [expr {[dict get $state $output] ? $vdd : 0.0}]
            set value [dict get $results v_${out}_$k]
            if {abs($value - $held) > 0.1 * $vdd} {
                error "jobs: $output is $value V in state {$state}, which the cell must hold"
            }
        }
        set power [expr {-$vdd * [dict get $results i_vdd_$k]}]
        foreach pin [dict get $cell inputs] {
            if {[dict get $state $pin]} {
                set power [expr {$power - $vdd * [dict get $results i_[string tolower $pin]_$k]}]
            }
        }
        lappend figures $state [expr {$power * 1e12}]
    }
    return $figures
}

# Place two edges 50% crossings apart by an offset, both after the start
proc jobs::pair {offset ramp_first ramp_second} {
    variable start
    set base [expr {$start + max($ramp_first, $ramp_second) / 2.0 + max(0.0, -$offset)}]
    return [list $base [expr {$base + $offset}]]
}

# One step of a release race at every point of the constraint grid
proc jobs::race_step {corner netlist cell race probes} {
    variable constraint_slews
    variable constraint_loads
    set vdd [dict get $corner vdd]
    set state [dict get $race start]
    set constrained [dict get $race constrained]
    set related [dict get $race related]
    set out [string tolower [dict get $race output]]
    set node_c [string tolower $constrained]
    set node_r [string tolower $related]
    set level_c [dict get $state $constrained]
    set level_r [dict get $state $related]
    set control {}
    set names {}
    set optional {}

    dict for {point wanted} $probes {
        lassign [split $point _] i j l
        set load [lindex $constraint_loads $l]
        set slew_c [expr {[lindex $constraint_slews $i] * 1e-9}]
        set slew_r [expr {[lindex $constraint_slews $j] * 1e-9}]
        set ramp_c [measure::ramp $slew_c]
        set ramp_r [measure::ramp $slew_r]
        lassign [steps [expr {min($ramp_c, $ramp_r, [slew_guess 0.001])}]] step largest
        foreach kind {reference recovery removal} {
            if {![dict exists $wanted $kind]} {
                continue
            }
            foreach offset [dict get $wanted $kind] n [lsearch -all [dict get $wanted $kind] *] {
                set seconds [expr {$offset * 1e-9}]

                # Recovery: the related edge follows the release; removal: the release follows it
                switch -- $kind {
                    reference {
                        lassign [pair 0 $ramp_c $ramp_c] mid_c
                        set edges_r {}
                    }
                    recovery {
                        lassign [pair $seconds $ramp_c $ramp_r] mid_c mid_r
                        set edges_r [list [expr {$mid_r - $ramp_r / 2}] $slew_r]
                    }
                    removal {
                        lassign [pair $seconds $ramp_r $ramp_c] mid_r mid_c
                        set edges_r [list [expr {$mid_r - $ramp_r / 2}] $slew_r]
                    }
                }
                set edges_c [list [expr {$mid_c - $ramp_c / 2}] $slew_c]
                set last [expr {max($mid_c + $ramp_c, [expr {$edges_r eq "" ? 0 : $mid_r + $ramp_r}])}]
                set stop [format %.6g [expr {$last + [settle $load]}]]
                set tag ${kind}_${point}_$n
                lappend control {*}[hold $cell $state $vdd] \
                    "alter cload_$out = [format %.6g [expr {$load * 1e-12}]]" \
                    "alter @v$node_c\[pwl\] = \[ [measure::pwl $level_c $vdd $edges_c] \]" \
                    "alter @v$node_r\[pwl\] = \[ [measure::pwl $level_r $vdd $edges_r] \]" \
                    "tran $step $stop 0 $largest" \
                    [measure::delay t_$tag $node_c rise $out rise $vdd 0.3e-9] \
                    [measure::level e_$tag $out [format %.6g [expr {$stop - 10e-12}]]] \
                    [measure::extreme m_$tag max $out 0.3e-9 $stop] \
                    "destroy all"
                lappend names t_$tag e_$tag m_$tag
                if {$kind ne "reference"} {
                    lappend optional t_$tag
                }
            }
        }
    }
    set title "[dict get $cell name] $constrained released against $related"
    return [list [deck $title $corner $netlist $cell $state $control] $names $optional]
}

# Judge the probes of a race step: recovery works when the output rises no more than 1% late and
# stays up, removal works when it never leaves the low rail by 10%
proc jobs::race_outcomes {results probes references vdd} {
    set outcomes [dict create]
    dict for {point wanted} $probes {
        foreach kind {recovery removal} {
            if {![dict exists $wanted $kind]} {
                continue
            }
            set list {}
            foreach offset [dict get $wanted $kind] n [lsearch -all [dict get $wanted $kind] *] {
                set tag ${kind}_${point}_$n
                set end [dict get $results e_$tag]
                set peak [dict get $results m_$tag]
                if {$kind eq "recovery"} {
                    set reference [dict get $references $point]
                    set works [expr {$end >= 0.9 * $vdd && [dict exists $results t_$tag]
                        && [dict get $results t_$tag] <= 1.01 * $reference}]
                } else {
                    set works [expr {$peak <= 0.1 * $vdd && $end <= 0.1 * $vdd}]
                }
                lappend list $works
            }
            dict set outcomes $point $kind $list
        }
    }
    return $outcomes
}

# One step of a least pulse search, at each constrained slew and from every state
proc jobs::pulse_step {corner netlist cell pulse probes} {
    variable constraint_slews
    variable constraint_loads
    variable start
    set vdd [dict get $corner vdd]
    set pin [dict get $pulse pin]
    set node [string tolower $pin]
    set out [string tolower [dict get $pulse output]]
    set control {}
    set names {}
    dict for {point widths} $probes {
        lassign [split $point _] i l
        set load [lindex $constraint_loads $l]
        set slew [expr {[lindex $constraint_slews $i] * 1e-9}]
        set ramp [measure::ramp $slew]
        lassign [steps [expr {min($ramp, [slew_guess 0.001])}]] step largest
        foreach width $widths n [lsearch -all $widths *] {
            foreach state [dict get $pulse states] k [lsearch -all [dict get $pulse states] *] {
                set level [dict get $state $pin]
                set first [expr {$start + $ramp / 2}]
                set second [expr {$first + $width * 1e-9}]
                set stop [format %.6g [expr {$second + $ramp + [settle $load]}]]
                set tag ${point}_${n}_$k
                lappend control {*}[hold $cell $state $vdd] \
                    "alter cload_$out = [format %.6g [expr {$load * 1e-12}]]" \
                    "alter @v$node\[pwl\] = \[ [pulse_pwl $level $vdd $first $second $ramp] \]" \
                    "tran $step $stop 0 $largest" \
                    [measure::level e_$tag $out [format %.6g [expr {$stop - 10e-12}]]] \
                    "destroy all"
                lappend names e_$tag
            }
        }
    }
    set title "[dict get $cell name] least $pin pulse"
    set state [lindex [dict get $pulse states] 0]
    return [list [deck $title $corner $netlist $cell $state $control] $names {}]
}

# Give PWL points of a pulse whose 50% crossings are at two times, cut short when the ramps meet
proc jobs::pulse_pwl {level vdd first second ramp} {
    set high [expr {$level ? $vdd : 0.0}]
    set low [expr {$level ? 0.0 : $vdd}]
    set half [expr {$ramp / 2}]
    if {$second - $first >= $ramp} {
        set points [list 0 $high [expr {$first - $half}] $high [expr {$first + $half}] $low \
            [expr {$second - $half}] $low [expr {$second + $half}] $high]
    } else {
        set apex [expr {($first + $second) / 2}]
        set depth [expr {0.5 + ($second - $first) / (2 * $ramp)}]
        set value [expr {$high + ($low - $high) * $depth}]
        set points [list 0 $high [expr {$first - $half}] $high $apex $value [expr {$second + $half}] $high]
    }
    lappend points 1 $high
    return [lmap point $points {format %.6g $point}]
}

# Judge the probes of a pulse step: a width works when every state ends with the output cleared
proc jobs::pulse_outcomes {cell pulse results probes vdd} {
    set outcomes [dict create]
    set out [string tolower [dict get $pulse output]]
    dict for {point widths} $probes {
        set list {}
        foreach width $widths n [lsearch -all $widths *] {
            set works 1
            foreach state [dict get $pulse states] k [lsearch -all [dict get $pulse states] *] {
                if {[dict get $results e_${point}_${n}_$k] > 0.1 * $vdd} {
                    set works 0
                }
            }
            lappend list $works
        }
        dict set outcomes $point $list
    }
    return $outcomes
}

# Keep the larger figure of each constraint point over the loads, dropping the load index that ends
# each point's name
proc jobs::larger_over_loads {figures} {
    set larger [dict create]
    dict for {point value} $figures {
        set key [join [lrange [split $point _] 0 end-1] _]
        if {$key eq "" || ![string is double -strict $value]} {
            error "constraint point \"$point\" with figure \"$value\" has no load index or no number"
        }
        if {![dict exists $larger $key] || $value > [dict get $larger $key]} {
            dict set larger $key $value
        }
    }
    return $larger
}
