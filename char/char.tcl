# Characteriser

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable results
    array set results {}
}
foreach part {ngspice measure search jobs describe pool} {
    source [file join $char::root char $part.tcl]
}

# Queue every run of one cell at one corner
proc char::queue {build corner_name corner cell} {
    set name [dict get $cell name]
    set netlist [file join $build extracted $name.spice]
    if {![file isfile $netlist]} {
        error "char: no extracted netlist at $netlist; run signoff extract first"
    }
    set folder [file join $build char $corner_name $name]
    set key [list $corner_name $name]
    set vdd [dict get $corner vdd]

    # Delay tables
    foreach arc [dict get $cell arcs] a [lsearch -all [dict get $cell arcs] *] {
        foreach edge {rise fall} {
            foreach state [dict get $arc $edge] k [lsearch -all [dict get $arc $edge] *] {
                lassign [jobs::table $corner $netlist $cell $arc $edge $state] deck names windows
                pool::submit [file join $folder arc${a}_${edge}_$k] $deck \
                    [list char::store_table $key $a $edge $k $names $windows $vdd]
            }
        }
    }

    # Quiet input edges
    dict for {pin states} [dict get $cell quiet] {
        lassign [jobs::quiet $corner $netlist $cell $pin $states] deck names windows
        pool::submit [file join $folder quiet_$pin] $deck \
            [list char::store_quiet $key $cell $pin $states $names $windows $vdd]
    }

    # Leakage
    set states [dict get $cell leakage]
    lassign [jobs::leakage $corner $netlist $cell $states] deck names
    pool::submit [file join $folder leakage] $deck [list char::store_leakage $key $cell $states $names $vdd]

    # Races and pulses, each a chain of runs
    foreach race [dict get $cell races] r [lsearch -all [dict get $cell races] *] {
        set searches [dict create]
        foreach i [indices $jobs::constraint_slews] {
            foreach j [indices $jobs::constraint_slews] {
                foreach l [indices $jobs::constraint_loads] {
                    foreach kind {recovery removal} {
                        dict set searches ${i}_${j}_$l $kind [search::new {*}$jobs::bracket $jobs::widen $jobs::steps]
                    }
                }
            }
        }
        race_next $key $corner $netlist $cell $race [file join $folder race$r] $r 0 $searches {}
    }
    foreach pulse [dict get $cell pulses] p [lsearch -all [dict get $cell pulses] *] {
        set searches [dict create]
        foreach i [indices $jobs::constraint_slews] {
            foreach l [indices $jobs::constraint_loads] {
                dict set searches ${i}_$l [search::new {*}$jobs::pulse_bracket 0 $jobs::steps]
            }
        }
        pulse_next $key $corner $netlist $cell $pulse [file join $folder pulse$p] $p 0 $searches
    }
}

# Give the indices of a list
proc char::indices {list} {
    set indices {}
    for {set index 0} {$index < [llength $list]} {incr index} {
        lappend indices $index
    }
    return $indices
}

# Keep a delay table
proc char::store_table {key a edge k names windows vdd text} {
    variable results
    set figures [jobs::table_figures [ngspice::parse $text $names] $windows $vdd $edge]
    set results([list {*}$key table $a $edge $k]) $figures
}

# Keep quiet edges
proc char::store_quiet {key cell pin states names windows vdd text} {
    variable results
    set results([list {*}$key quiet $pin]) \
        [jobs::quiet_figures $cell [ngspice::parse $text $names] $windows $states $vdd]
}

# Keep leakage
proc char::store_leakage {key cell states names vdd text} {
    variable results
    set results([list {*}$key leakage]) [jobs::leakage_figures $cell [ngspice::parse $text $names] $states $vdd]
}

# Run the next step of a race, or keep its result
proc char::race_next {key corner netlist cell race folder r step searches references} {
    variable results
    set probes [dict create]
    dict for {point kinds} $searches {
        dict for {kind state} $kinds {
            set values [search::probes $state]
            if {[llength $values] > 0} {
                dict set probes $point $kind $values
            }
        }
        if {$step == 0} {
            dict set probes $point reference 0
        }
    }
    if {[dict size $probes] == 0} {
        set tables [dict create]
        foreach kind {recovery removal} {
            set figures [dict create]
            dict for {point kinds} $searches {
                dict set figures $point [search::result [dict get $kinds $kind]]
            }
            dict set tables $kind [jobs::larger_over_loads $figures]
        }
        set results([list {*}$key race $r]) $tables
        return
    }
    lassign [jobs::race_step $corner $netlist $cell $race $probes] deck names optional
    pool::submit [file join $folder step$step] $deck \
        [list char::race_taken $key $corner $netlist $cell $race $folder $r $step $searches $references \
            $probes $names $optional]
}

# Take the outcomes of a race step
proc char::race_taken {key corner netlist cell race folder r step searches references probes names optional text} {
    set vdd [dict get $corner vdd]
    set results [ngspice::parse $text $names $optional]
    if {$step == 0} {
        dict for {point wanted} $probes {
            dict set references $point [dict get $results t_reference_${point}_0]
        }
    }
    set outcomes [jobs::race_outcomes $results $probes $references $vdd]
    dict for {point kinds} $outcomes {
        dict for {kind list} $kinds {
            set state [dict get $searches $point $kind]
            if {[catch {search::update $state $list} state]} {
                error "race [dict get $race constrained] against [dict get $race related], $kind at\
                    point $point: $state"
            }
            dict set searches $point $kind $state
        }
    }
    race_next $key $corner $netlist $cell $race $folder $r [incr step] $searches $references
}

# Run the next step of a pulse search, or keep its result
proc char::pulse_next {key corner netlist cell pulse folder p step searches} {
    variable results
    set probes [dict create]
    dict for {i state} $searches {
        set values [search::probes $state]
        if {[llength $values] > 0} {
            dict set probes $i $values
        }
    }
    if {[dict size $probes] == 0} {
        set figures [dict create]
        dict for {point state} $searches {
            dict set figures $point [search::result $state]
        }
        set larger [jobs::larger_over_loads $figures]
        set widths {}
        foreach i [indices $jobs::constraint_slews] {
            lappend widths [dict get $larger $i]
        }
        set results([list {*}$key pulse $p]) $widths
        return
    }
    lassign [jobs::pulse_step $corner $netlist $cell $pulse $probes] deck names
    pool::submit [file join $folder step$step] $deck \
        [list char::pulse_taken $key $corner $netlist $cell $pulse $folder $p $step $searches $probes $names]
}

# Take the outcomes of a pulse step
proc char::pulse_taken {key corner netlist cell pulse folder p step searches probes names text} {
    set vdd [dict get $corner vdd]
    set outcomes [jobs::pulse_outcomes $cell $pulse [ngspice::parse $text $names] $probes $vdd]
    dict for {point list} $outcomes {
        if {[catch {search::update [dict get $searches $point] $list} state]} {
            lassign [split $point _] i l
            error "pulse [dict get $pulse pin] at slew index $i and load index $l: $state"
        }
        dict set searches $point $state
    }
    pulse_next $key $corner $netlist $cell $pulse $folder $p [incr step] $searches
}

# Gather one cell's figures at one corner
proc char::gather {corner_name corner cell} {
    variable results
    set name [dict get $cell name]
    set key [list $corner_name $name]
    set vdd [dict get $corner vdd]
    set points [llength $jobs::slews]
    set gathered [dict create name $name corner $corner_name vdd $vdd temp [dict get $corner temp] \
        slews $jobs::slews loads $jobs::loads constraint_slews $jobs::constraint_slews \
        inputs [dict get $cell inputs] outputs [dict get $cell outputs] \
        statetable [dict get $cell statetable] functions [dict get $cell functions]]

    # Arcs: each point from its slowest side state
    set arcs {}
    set charges [dict create]
    foreach arc [dict get $cell arcs] a [lsearch -all [dict get $cell arcs] *] {
        set entry [dict remove $arc rise fall]
        foreach edge {rise fall} {
            set states [dict get $arc $edge]
            if {[llength $states] == 0} {
                continue
            }
            set tables [dict create]
            foreach figure {delay slew energy} {
                set values {}
                foreach i [indices $jobs::slews] {
                    foreach j [indices $jobs::loads] {
                        set candidates {}
                        foreach state $states k [indices $states] {
                            lappend candidates $state \
                                [dict get $results([list {*}$key table $a $edge $k]) ${i}_$j $figure]
                        }
                        lappend values [lindex [measure::slowest $candidates] 1]
                    }
                }
                dict set tables $figure $values
            }
            dict set entry $edge $tables

            # Input charge of the related pin on this edge, at every point and state
            set related [dict get $arc related]
            foreach state $states k [indices $states] {
                set pin_edge [expr {[dict get $state $related] ? "fall" : "rise"}]
                dict for {point figures} $results([list {*}$key table $a $edge $k]) {
                    dict lappend charges [list $related $pin_edge] [dict get $figures charge]
                }
            }
        }
        lappend arcs $entry
    }
    dict set gathered arcs $arcs

    # Pins: capacitance from every edge, energy of quiet edges by slew
    set pins [dict create]
    dict for {pin states} [dict get $cell quiet] {
        set quiet $results([list {*}$key quiet $pin])
        foreach edge {rise fall} {
            set energies {}
            foreach i [indices $jobs::slews] {
                set sum 0.0
                foreach state $states k [indices $states] {
                    set sum [expr {$sum + [dict get $quiet ${k}_$i $edge energy]}]
                    dict lappend charges [list $pin $edge] [dict get $quiet ${k}_$i $edge charge]
                }
                lappend energies [expr {$sum / [llength $states]}]
            }
            dict set pins $pin energy $edge $energies
        }
    }
    foreach pin [dict get $cell inputs] {
        foreach edge {rise fall} {
            if {![dict exists $charges [list $pin $edge]]} {
                error "char: $name has no $edge edge of $pin to take its capacitance from"
            }
            set values [lmap charge [dict get $charges [list $pin $edge]] {expr {$charge / $vdd}}]
            set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
            dict set pins $pin capacitance $edge [list $mean \
                [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
        }
    }
    dict set gathered pins $pins

    # Leakage, races and pulses
    dict set gathered leakage $results([list {*}$key leakage])
    set constraints {}
    foreach race [dict get $cell races] r [indices [dict get $cell races]] {
        set tables $results([list {*}$key race $r])
        foreach kind {recovery removal} {
            set values {}
            foreach i [indices $jobs::constraint_slews] {
                foreach j [indices $jobs::constraint_slews] {
                    lappend values [dict get $tables $kind ${i}_$j]
                }
            }
            lappend constraints [dict create pin [dict get $race constrained] related [dict get $race related] \
                type ${kind}_falling values $values]
        }
    }
    foreach pulse [dict get $cell pulses] p [indices [dict get $cell pulses]] {
        lappend constraints [dict create pin [dict get $pulse pin] related [dict get $pulse pin] \
            type min_pulse_width values $results([list {*}$key pulse $p])]
    }
    dict set gathered constraints $constraints
    return $gathered
}

# Characterise cells at corners and write build/char/CORNER/CELL.tcl
proc char::main {build limits corners cells} {
    variable root
    set known [ngspice::corners $limits]
    if {[llength $corners] == 0} {
        set corners [dict keys $known]
    }
    set described [dict create]
    foreach name $cells {
        dict set described $name [describe::load $root $name]
    }
    set pool::workers [pool::count]
    set started [clock milliseconds]
    puts "char: [llength $cells] cells at [llength $corners] corners with $pool::workers workers"
    foreach corner_name $corners {
        if {![dict exists $known $corner_name]} {
            error "char: corner $corner_name is not in $limits"
        }
        dict for {name cell} $described {
            queue $build $corner_name [dict get $known $corner_name] $cell
        }
    }
    pool::wait
    foreach corner_name $corners {
        dict for {name cell} $described {
            set figures [gather $corner_name [dict get $known $corner_name] $cell]
            set path [file join $build char $corner_name $name.tcl]
            set channel [open $path w]
            puts $channel "# $name at $corner_name, written by char/char.tcl"
            puts $channel [list set figures $figures]
            close $channel
            puts "char: wrote $path"
        }
    }
    puts "char: took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/char.tcl BUILD CELL... \[-corner NAME\]..."
        exit 2
    }
    set build [file normalize [lindex $argv 0]]
    if {[catch {ngspice::arguments [lrange $argv 1 end]} words]} {
        puts stderr "char: $words"
        exit 2
    }
    lassign $words cells corners
    if {[catch {char::main $build [file join $char::root signoff ihp_async.limits.toml] $corners $cells} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
