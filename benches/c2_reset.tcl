# C2 reset bench

namespace eval c2_reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell C2
    variable ports {A B RESET_B Q VDD VSS}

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
    set table [libparse::one [libparse::related $reset timing RESET_B "" timing_type min_pulse_width] fall_constraint]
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
        set table [libparse::one [libparse::related $reset timing $related "" timing_type recovery_falling] rise_constraint]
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

    # Loads on Q in pF, the ends of the delay table's range
    set index [libparse::index $table 2]
    set loads [list [lindex $index 0] [lindex $index end]]
    return [dict create pulse $pulse recovery $recovery reference $reference loads $loads]
}

# Judge a pulse run
proc c2_reset::pulse {end vdd} {
    variable high
    set share [expr {1.0 - $end / $vdd}]
    return [dict create share $share cleared [expr {$share >= $high}]]
}

# Give the index of a slew on the characteriser's constraint grid
proc c2_reset::grid_index {slew} {
    set index [lsearch -real -exact $jobs::constraint_slews $slew]
    if {$index < 0} {
        error "the Liberty's slew of $slew ns is not on the constraint grid ($jobs::constraint_slews)"
    }
    return $index
}

# Judge a release run against its release alone. With no rise, the settling time of the load stands
# in for the delay, which gives a lower bound, because every run lasts that long after its last ramp.
proc c2_reset::release {end delay reference load vdd} {
    variable high
    variable late
    set bound [expr {$delay eq ""}]
    if {$bound} {
        set delay [jobs::settle $load]
    }
    set share [expr {$end / $vdd}]
    set ratio [expr {$delay / $reference}]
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
    set results [dict merge $results [ngspice::parse $text $names $optional]]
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
    variable sense
    variable sense_slew
    variable sense_load
    variable results
    set started [clock milliseconds]
    set setup [setup]
    set vdd [dict get $setup vdd]
    set corner [dict get $setup corner]
    set limits [liberty [file join $root views lib ihp_async_$corner.lib]]
    set loads [dict get $limits loads]
    set jobs::constraint_loads $loads
    set run_corner [dict create vdd $vdd header [dict get $setup header]]
    set netlist [dict get $setup netlist]
    set directory [dict get $setup directory]
    set described [describe::load $root $cell]
    set sense_index [grid_index $sense_slew]

    # Pulses of the least width at each slew and load, and one short pulse at each load
    foreach entry [dict get $described pulses] {
        if {[dict get $entry pin] eq "RESET_B"} {
            set pulse $entry
        }
    }
    set probes [dict create]
    foreach pair [dict get $limits pulse] {
        lassign $pair slew width
        set i [grid_index $slew]
        foreach l [lsearch -all $loads *] {
            dict set probes ${i}_$l [expr {$i == $sense_index ? [list $width [expr {$sense * $width}]] : $width}]
        }
    }
    set pool::workers [pool::count]
    puts "c2_reset: $corner at $vdd V, the characteriser's pulse and race decks at [join $loads " and "] pF,\
        up to $pool::workers at a time, in $directory"
    lassign [jobs::pulse_step $run_corner $netlist $described $pulse $probes] text names
    pool::submit [file join $directory pulses] $text [list c2_reset::store $names {}]

    # Releases at each table point and load against each input, each with its release alone, and one
    # early release at each load
    set races [dict create]
    foreach race [dict get $described races] r [lsearch -all [dict get $described races] *] {
        set related [dict get $race related]
        set race_probes [dict create]
        foreach point [dict get $limits recovery $related] {
            lassign $point slew_c slew_r offset
            set i [grid_index $slew_c]
            set j [grid_index $slew_r]
            set offsets [expr {$i == $sense_index && $j == $sense_index ? [list $offset [expr {$sense * $offset}]] : $offset}]
            foreach l [lsearch -all $loads *] {
                dict set race_probes ${i}_${j}_$l [dict create reference 0 recovery $offsets]
            }
        }
        dict set races $related $race_probes
        lassign [jobs::race_step $run_corner $netlist $described $race $race_probes] text names optional
        pool::submit [file join $directory race$r] $text [list c2_reset::store $names $optional]
    }
    pool::wait

    # Report the pulses
    dict for {point widths} $probes {
        lassign [split $point _] i l
        foreach state [dict get $pulse states] k [lsearch -all [dict get $pulse states] *] {
            set judged [pulse [dict get $results e_${point}_0_$k] $vdd]
            puts [format "c2_reset: RESET_B low for %.2f ps at a %g ns slew, %g fF on Q, A B = %s: Q %s" \
                [expr {[lindex $widths 0] * 1e3}] [lindex $jobs::constraint_slews $i] \
                [expr {[lindex $loads $l] * 1e3}] "[dict get $state A][dict get $state B]" \
                [expr {[dict get $judged cleared] ? "cleared" : "not cleared"}]]
            puts "pulse_cleared_share = [format %.5f [dict get $judged share]]"
        }
    }

    # Report the releases against their releases alone
    dict for {related race_probes} $races {
        dict for {point wanted} $race_probes {
            lassign [split $point _] i j l
            set load [lindex $loads $l]
            set reference [dict get $results t_reference_${point}_0]
            set delay [expr {[dict exists $results t_recovery_${point}_0] ? [dict get $results t_recovery_${point}_0] : ""}]
            set judged [release [dict get $results e_recovery_${point}_0] $delay $reference $load $vdd]
            puts [format "c2_reset: %s falls %.2f ps after RESET_B, slews %g and %g ns, %g fF on Q:\
                Q rises %.2f ps after a release alone, and %s" $related \
                [expr {[lindex [dict get $wanted recovery] 0] * 1e3}] [lindex $jobs::constraint_slews $i] \
                [lindex $jobs::constraint_slews $j] [expr {$load * 1e3}] [expr {$reference * 1e12}] \
                [expr {[dict get $judged works] ? "on time after this one" : "late or low after this one"}]]
            if {[dict get $judged bound]} {
                puts "c2_reset: Q never reached half the supply, so the ratio below is a lower bound"
            }
            puts "recovery_high_share = [format %.5f [dict get $judged share]]"
            puts "recovery_rise_ratio = [format %.5f [dict get $judged ratio]]"
        }
    }

    # Report the sense checks, then refuse any that disagrees
    puts "c2_reset: sense checks at a $sense_slew ns slew, pulse and offset $sense times the Liberty's"
    set shorts {}
    foreach l [lsearch -all $loads *] {
        set cleared 1
        set share 1.0
        foreach k [lsearch -all [dict get $pulse states] *] {
            set judged [pulse [dict get $results e_${sense_index}_${l}_1_$k] $vdd]
            set cleared [expr {$cleared && [dict get $judged cleared]}]
            set share [expr {min($share, [dict get $judged share])}]
        }
        lappend shorts [dict create cleared $cleared share $share]
        puts "c2_reset: short pulse with [expr {[lindex $loads $l] * 1e3}] fF on Q, least share over the states"
        puts "sense_pulse_share = [format %.5f $share]"
    }
    set earlies [dict create]
    dict for {related race_probes} $races {
        foreach l [lsearch -all $loads *] {
            set point ${sense_index}_${sense_index}_$l
            set tag recovery_${point}_1
            set delay [expr {[dict exists $results t_$tag] ? [dict get $results t_$tag] : ""}]
            set judged [release [dict get $results e_$tag] $delay [dict get $results t_reference_${point}_0] \
                [lindex $loads $l] $vdd]
            dict lappend earlies $related $judged
            puts "c2_reset: early release against $related with [expr {[lindex $loads $l] * 1e3}] fF on Q"
            if {[dict get $judged bound]} {
                puts "c2_reset: Q never reached half the supply after the early release, so its ratio is a lower bound"
            }
            puts "sense_rise_ratio = [format %.5f [dict get $judged ratio]]"
        }
    }
    set measured [dict get $results t_reference_${sense_index}_${sense_index}_[lsearch -real -exact $loads $sense_load]_0]
    set expected [expr {[dict get $limits reference] * 1e-9}]
    puts "c2_reset: release alone at $sense_slew ns and [expr {$sense_load * 1e3}] fF against the Liberty"
    puts "reference_ps = [format %.3f [expr {$measured * 1e12}]]"
    puts "liberty_reference_ps = [format %.3f [expr {$expected * 1e12}]]"
    puts "reference_ratio = [format %.5f [reference_ratio $measured $expected]]"
    dict for {related judged} $earlies {
        sense $shorts $judged
    }
    puts [format "c2_reset: took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {c2_reset::main} message]} {
        puts stderr "c2_reset: $message"
        exit 1
    }
}
