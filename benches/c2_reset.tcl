# C2 reset bench

namespace eval c2_reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell C2
    variable ports {A B RESET_B Q VDD VSS}

    # Loads on Q in pF
    variable loads {0.001 0.1}

    # Q must end past this share of the supply, cleared or released, and rise no later than this
    # ratio to the reference
    variable high 0.9
    variable late 1.01

    # Sense checks scale the Liberty's figures by this factor at one slew in ns, at every load. The
    # Liberty gives the larger figure over the loads, so the scaled figure must fail at one of them.
    # The reference is compared with the Liberty's delay at one load in pF.
    variable sense 0.9
    variable sense_slew 0.02
    variable sense_load 0.001

    variable results [dict create]
}
foreach part {ngspice pool measure jobs libparse describe} {
    source [file join $c2_reset::root char $part.tcl]
}

# Give a table's template variables
proc c2_reset::variables {library table} {
    set name [lindex [dict get $table args] 0]
    set template [libparse::one $library lu_table_template $name]
    set list {}
    for {set k 1} {[dict exists $template attrs variable_$k]} {incr k} {
        lappend list [dict get $template attrs variable_$k]
    }
    return $list
}

# Find one timing group of a pin by related pin and type
proc c2_reset::constraint {pin related type} {
    set found {}
    foreach timing [libparse::find $pin timing] {
        if {[dict exists $timing attrs related_pin] && [dict get $timing attrs related_pin] eq $related
                && [dict exists $timing attrs timing_type] && [dict get $timing attrs timing_type] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "the Liberty has [llength $found] $type groups of [lindex [dict get $pin args] 0] related to $related where one belongs"
    }
    return [lindex $found 0]
}

# Read the RESET_B tables of C2 in ns
proc c2_reset::liberty {path} {
    variable cell
    variable sense_slew
    variable sense_load
    set library [libparse::read_file $path]
    if {[libparse::attr $library time_unit] ne "1ns" || [libparse::attr $library capacitive_load_unit] ne {1 pf}} {
        error "$path is not in ns and pF"
    }
    set group [libparse::one $library cell $cell]
    set reset [libparse::one $group pin RESET_B]

    # Least low pulse at each constrained slew
    set table [libparse::one [constraint $reset RESET_B min_pulse_width] fall_constraint]
    if {[variables $library $table] ne "constrained_pin_transition"} {
        error "the $cell RESET_B pulse table runs over [variables $library $table]"
    }
    set pulse {}
    foreach slew [libparse::index $table 1] {
        lappend pulse [list $slew [libparse::value $table "$cell RESET_B min_pulse_width" $slew]]
    }

    # Recovery offsets in either template order
    set recovery [dict create]
    foreach related {A B} {
        set where "$cell RESET_B recovery_falling against $related"
        set table [libparse::one [constraint $reset $related recovery_falling] rise_constraint]
        set order [variables $library $table]
        set swapped [expr {$order eq {related_pin_transition constrained_pin_transition}}]
        if {!$swapped && $order ne {constrained_pin_transition related_pin_transition}} {
            error "$where runs over $order"
        }
        set points {}
        foreach slew_c [libparse::index $table [expr {$swapped ? 2 : 1}]] {
            foreach slew_r [libparse::index $table [expr {$swapped ? 1 : 2}]] {
                set axes [expr {$swapped ? [list $slew_r $slew_c] : [list $slew_c $slew_r]}]
                lappend points [list $slew_c $slew_r [libparse::value $table $where {*}$axes]]
            }
        }
        dict set recovery $related $points
    }

    # RESET_B to Q rise with A and B high
    set table [libparse::one [libparse::related [libparse::one $group pin Q] timing RESET_B A&B] cell_rise]
    if {[variables $library $table] ne {input_net_transition total_output_net_capacitance}} {
        error "the $cell RESET_B to Q rise runs over [variables $library $table]"
    }
    set reference [libparse::value $table "$cell RESET_B to Q rise" $sense_slew $sense_load]
    return [dict create pulse $pulse recovery $recovery reference $reference]
}

# Find a row by its leading numbers
proc c2_reset::lookup {rows keys what} {
    foreach row $rows {
        set found 1
        foreach key $keys value $row {
            if {$key ne "" && abs($value - $key) > 1e-9} {
                set found 0
            }
        }
        if {$found} {
            return [lindex $row end]
        }
    }
    error "no $what at [join $keys " and "] ns"
}

# Describe a pulse run, RESET_B low for width ns between its 50 % crossings
proc c2_reset::pulse_run {tag state slew width load vdd} {
    set ramp [measure::ramp [expr {$slew * 1e-9}]]
    set first [expr {$jobs::start + $ramp / 2}]
    set second [expr {$first + $width * 1e-9}]
    return [dict create tag $tag state $state slew $slew width $width load $load \
        stop [expr {$second + $ramp + [jobs::settle $load]}] \
        steps [jobs::steps [expr {min($ramp, [jobs::slew_guess 0.001])}]] \
        pwl [list RESET_B [jobs::pulse_pwl [dict get $state RESET_B] $vdd $first $second $ramp]]]
}

# Describe a release run, the related input falling offset ns after RESET_B, or held for no related
# pin. A reference run takes the time step of the related slew too, as the characteriser's does, so
# that its delay is the one that the characteriser compared at that point.
proc c2_reset::release_run {tag state related slew_c slew_r offset load vdd} {
    set seconds_c [expr {$slew_c * 1e-9}]
    set ramp_c [measure::ramp $seconds_c]
    set seconds_r [expr {$slew_r * 1e-9}]
    set ramp_r [measure::ramp $seconds_r]
    set fastest [expr {min($ramp_c, $ramp_r)}]
    set pwl {}
    if {$related eq ""} {
        lassign [jobs::pair 0 $ramp_c $ramp_c] mid_c
        set last [expr {$mid_c + $ramp_c}]
    } else {
        lassign [jobs::pair [expr {$offset * 1e-9}] $ramp_c $ramp_r] mid_c mid_r
        set last [expr {max($mid_c + $ramp_c, $mid_r + $ramp_r)}]
        set pwl [list $related [measure::pwl [dict get $state $related] $vdd \
            [list [expr {$mid_r - $ramp_r / 2}] $seconds_r]]]
    }
    dict set pwl RESET_B [measure::pwl [dict get $state RESET_B] $vdd [list [expr {$mid_c - $ramp_c / 2}] $seconds_c]]
    set stop [expr {$last + [jobs::settle $load]}]
    return [dict create tag $tag state $state related $related slew $slew_c slew_r $slew_r \
        offset $offset load $load stop $stop window [expr {$stop - $mid_c}] \
        steps [jobs::steps [expr {min($fastest, [jobs::slew_guess 0.001])}]] pwl $pwl]
}

# Write a deck of runs with its measures
proc c2_reset::deck {setup cell title runs} {
    dict with setup {}
    set control {}
    set names {}
    set optional {}
    foreach run $runs {
        set tag [dict get $run tag]
        lassign [dict get $run steps] step largest
        set stop [dict get $run stop]
        lappend control {*}[jobs::hold $cell [dict get $run state] $vdd]
        dict for {pin points} [dict get $run pwl] {
            lappend control "alter @v[string tolower $pin]\[pwl\] = \[ $points \]"
        }
        lappend control "alter cload_q = [format %.4g [expr {[dict get $run load] * 1e-12}]]" \
            "tran $step [format %.6g $stop] 0 $largest" \
            [measure::level end_$tag q [format %.6g [expr {$stop - 10e-12}]]]
        lappend names end_$tag
        if {[dict exists $run related]} {
            lappend control [measure::delay rise_$tag reset_b rise q rise $vdd 0.3e-9]
            lappend names rise_$tag
            if {[dict get $run related] ne ""} {
                lappend optional rise_$tag
            }
        }
        lappend control "destroy all"
    }
    set lines [list "C2 $title" ".include $header" ".include $netlist" "" \
        "xdut [string tolower $order] C2" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        [jobs::sources $cell [dict get [lindex $runs 0] state] $vdd] \
        ".option method=gear reltol=1e-3" "" ".control" "set num_threads=1" {*}$control \
        "echo \"$ngspice::marker\"" "" \
        "* Quit here, or ngspice -b runs the analysis again after the control block" \
        "quit" ".endc" ".end"]
    return [list [join $lines \n]\n $names $optional]
}

# Read the measures of a deck. A release delay may fail only where Q never reached half the supply.
proc c2_reset::measures {text names optional} {
    set number $ngspice::number
    if {[regexp -line {^.*(?:Timestep too small|simulation\(s\) aborted).*$} $text line]} {
        error "ngspice stopped a run: [string trim $line]"
    }
    set values [dict create]
    set reasons [dict create]
    set failed {}
    set complete 0
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[string trim $line] eq $ngspice::marker} {
            set complete 1
        } elseif {[regexp {^\s*Error: measure\s+(\w+)\s+(.*?)\s*$} $line -> name reason]} {
            dict set reasons [string tolower $name] $reason
        } elseif {[regexp {^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!?\s*$} $line -> name]} {
            lappend failed [string tolower $name]
        } elseif {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice: error at line $count: [string trim $line]"
        } elseif {[regexp {^(\w+)\s+=\s} $line]} {
            if {![regexp "^(\\w+)\\s+=\\s+($number)(\\s.*)?\$" $line -> name value]} {
                error "ngspice: cannot read line $count: \"[string trim $line]\""
            }
            set name [string tolower $name]
            if {[dict exists $values $name]} {
                error "ngspice: line $count gives $name a second time"
            }
            dict set values $name [expr {double($value)}]
        }
    }
    if {!$complete} {
        error "ngspice: the output ends before \"$ngspice::marker\", so the run was cut short"
    }

    # Take a failed delay as no rise only when its target edge never came
    foreach name $failed {
        set reason [expr {[dict exists $reasons $name] ? [dict get $reasons $name] : "no reason given"}]
        if {$name ni $optional || ![string match "*(TARG)*out of interval" $reason]} {
            error "ngspice: measure $name failed: $reason"
        }
        dict set values $name {}
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice: no result for measure $name"
        }
    }
    return $values
}

# Judge a pulse run
proc c2_reset::pulse {end vdd} {
    variable high
    set share [expr {1.0 - $end / $vdd}]
    return [dict create share $share cleared [expr {$share >= $high}]]
}

# Pick the reference delay of a constrained and related slew and a load
proc c2_reset::reference {references slew slew_r load} {
    dict for {key delay} $references {
        lassign $key reference_slew reference_related reference_load
        if {abs($reference_slew - $slew) < 1e-9 && abs($reference_related - $slew_r) < 1e-9
                && abs($reference_load - $load) < 1e-12} {
            return $delay
        }
    }
    error "no reference run at a RESET_B slew of $slew ns, a related slew of $slew_r ns and $load pF"
}

# Judge a release run. With no rise, the run's end from RESET_B stands in for the delay.
proc c2_reset::release {run values references vdd} {
    variable high
    variable late
    set tag [dict get $run tag]
    set delay [dict get $values rise_$tag]
    set bound [expr {$delay eq ""}]
    if {$bound} {
        set delay [dict get $run window]
    }
    set share [expr {[dict get $values end_$tag] / $vdd}]
    set ratio [expr {$delay / [reference $references [dict get $run slew] [dict get $run slew_r] \
        [dict get $run load]]}]
    return [dict create share $share ratio $ratio bound $bound \
        works [expr {!$bound && $share >= $high && $ratio <= $late}]]
}

# Refuse sense checks that disagree with the Liberty: the short pulses and early releases, one at
# each load, must fail at one load at least
proc c2_reset::sense {shorts earlies} {
    variable late
    set held 0
    foreach short $shorts {
        if {![dict get $short cleared]} {
            incr held
        }
    }
    if {$held == 0} {
        error "sense check: a RESET_B pulse shorter than the Liberty's least width cleared Q at every load"
    }
    set failed 0
    foreach early $earlies {
        if {[dict get $early bound] || [dict get $early ratio] > $late} {
            incr failed
        }
    }
    if {$failed == 0} {
        error "sense check: a release before the Liberty's recovery time let Q rise on time at every load"
    }
}

# Give the release alone over the Liberty's RESET_B to Q rise
proc c2_reset::reference_ratio {reference liberty} {
    if {![string is double -strict $liberty] || $liberty <= 0} {
        error "the Liberty's RESET_B to Q rise \"$liberty\" is not a delay"
    }
    return [expr {$reference / $liberty}]
}

# Keep the measures of one deck
proc c2_reset::store {names optional text} {
    variable results
    set results [dict merge $results [measures $text $names $optional]]
}

# Read the run setup that signoff gives the command
proc c2_reset::setup {} {
    variable cell
    variable ports
    return [ngspice::command_setup $cell $ports {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}]
}

proc c2_reset::main {} {
    variable root
    variable cell
    variable loads
    variable sense
    variable sense_slew
    variable sense_load
    variable results
    set started [clock milliseconds]
    set setup [setup]
    set vdd [dict get $setup vdd]
    set corner [dict get $setup corner]
    set limits [liberty [file join $root views lib ihp_async_$corner.lib]]

    # Take the side states from the characteriser's own description
    set described [describe::load $root $cell]
    foreach entry [dict get $described pulses] {
        if {[dict get $entry pin] eq "RESET_B"} {
            set states [dict get $entry states]
        }
    }
    foreach state $states {
        if {[dict get $state A] && ![dict get $state B]} {
            set sense_state $state
        }
    }
    set start [dict get [lindex [dict get $described races] 0] start]

    # Pulses at each slew, load and side state, then the short pulse
    set pulses {}
    foreach pair [dict get $limits pulse] {
        lassign $pair slew width
        foreach load $loads {
            foreach state $states {
                lappend pulses [pulse_run p[llength $pulses] $state $slew $width $load $vdd]
            }
        }
    }
    set width [expr {$sense * [lookup [dict get $limits pulse] $sense_slew "least pulse width"]}]
    set shorts {}
    foreach load $loads {
        lappend shorts [pulse_run s[llength $shorts] $sense_state $sense_slew $width $load $vdd]
    }

    # Releases at each table point and load, references and the early release
    set releases {}
    set slews {}
    dict for {related points} [dict get $limits recovery] {
        foreach point $points {
            lassign $point slew_c slew_r offset
            lappend slews [list $slew_c $slew_r]
            foreach load $loads {
                lappend releases [release_run r[llength $releases] $start $related $slew_c $slew_r \
                    $offset $load $vdd]
            }
        }
    }
    set references {}
    foreach pair [lsort -unique $slews] {
        lassign $pair slew_c slew_r
        foreach load $loads {
            lappend references [release_run f[llength $references] $start "" $slew_c $slew_r 0 $load $vdd]
        }
    }
    set offset [lookup [dict get $limits recovery A] [list $sense_slew $sense_slew] "recovery offset against A"]
    set earlies {}
    foreach load $loads {
        lappend earlies [release_run e[llength $earlies] $start A $sense_slew $sense_slew \
            [expr {$sense * $offset}] $load $vdd]
    }

    # Run the pulse and release decks
    set pool::workers [pool::count]
    puts "c2_reset: $corner at $vdd V, [expr {[llength $pulses] + [llength $shorts]}] pulse runs and\
        [expr {[llength $references] + [llength $releases] + [llength $earlies]}] release runs, up to\
        $pool::workers at a time, in [dict get $setup directory]"
    foreach {name title runs} [list \
            pulses "RESET_B pulses of the least width" [list {*}$pulses {*}$shorts] \
            releases "RESET_B released at the recovery time" [list {*}$references {*}$releases {*}$earlies]] {
        lassign [deck $setup $described $title $runs] text names optional
        pool::submit [file join [dict get $setup directory] $name] $text [list c2_reset::store $names $optional]
    }
    pool::wait

    # Report the pulses
    foreach run $pulses {
        set judged [pulse [dict get $results end_[dict get $run tag]] $vdd]
        puts [format "c2_reset: RESET_B low for %.2f ps at a %g ns slew, %g fF on Q, %s: Q %s" \
            [expr {[dict get $run width] * 1e3}] [dict get $run slew] [expr {[dict get $run load] * 1e3}] \
            "A B = [dict get $run state A][dict get $run state B]" [expr {[dict get $judged cleared] ? "cleared" : "not cleared"}]]
        puts "pulse_cleared_share = [format %.5f [dict get $judged share]]"
    }

    # Report the releases against their references
    set delays {}
    foreach run $references {
        set delay [dict get $results rise_[dict get $run tag]]
        dict set delays [list [dict get $run slew] [dict get $run slew_r] [dict get $run load]] $delay
        puts [format "c2_reset: release alone at a %g ns slew, step of a %g ns related slew, %g fF on Q:\
            Q rises %.2f ps after RESET_B" [dict get $run slew] [dict get $run slew_r] \
            [expr {[dict get $run load] * 1e3}] [expr {$delay * 1e12}]]
    }
    foreach run $releases {
        set judged [release $run $results $delays $vdd]
        puts [format "c2_reset: %s falls %.2f ps after RESET_B, slews %g and %g ns, %g fF on Q: Q %s" \
            [dict get $run related] [expr {[dict get $run offset] * 1e3}] [dict get $run slew] \
            [dict get $run slew_r] [expr {[dict get $run load] * 1e3}] \
            [expr {[dict get $judged works] ? "rises on time" : "is late or low"}]]
        if {[dict get $judged bound]} {
            puts "c2_reset: Q never reached half the supply, so the ratio below is a lower bound from the run's end"
        }
        puts "recovery_high_share = [format %.5f [dict get $judged share]]"
        puts "recovery_rise_ratio = [format %.5f [dict get $judged ratio]]"
    }

    # Report the sense checks, then refuse any that disagrees
    set measured [reference $delays $sense_slew $sense_slew $sense_load]
    set expected [expr {[dict get $limits reference] * 1e-9}]
    puts "c2_reset: sense checks at a $sense_slew ns slew, pulse and offset $sense times the Liberty's"
    set shorts_judged {}
    foreach run $shorts {
        set judged [pulse [dict get $results end_[dict get $run tag]] $vdd]
        lappend shorts_judged $judged
        puts "c2_reset: short pulse with [expr {[dict get $run load] * 1e3}] fF on Q"
        puts "sense_pulse_share = [format %.5f [dict get $judged share]]"
    }
    set earlies_judged {}
    foreach run $earlies {
        set judged [release $run $results $delays $vdd]
        lappend earlies_judged $judged
        puts "c2_reset: early release with [expr {[dict get $run load] * 1e3}] fF on Q"
        if {[dict get $judged bound]} {
            puts "c2_reset: Q never reached half the supply after the early release, so its ratio is a lower bound"
        }
        puts "sense_rise_ratio = [format %.5f [dict get $judged ratio]]"
    }
    puts "c2_reset: release alone at $sense_slew ns and [expr {$sense_load * 1e3}] fF against the Liberty"
    puts "reference_ps = [format %.3f [expr {$measured * 1e12}]]"
    puts "liberty_reference_ps = [format %.3f [expr {$expected * 1e12}]]"
    puts "reference_ratio = [format %.5f [reference_ratio $measured $expected]]"
    sense $shorts_judged $earlies_judged
    puts [format "c2_reset: took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {c2_reset::main} message]} {
        puts stderr "c2_reset: $message"
        exit 1
    }
}
