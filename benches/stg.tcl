# STG two-stage bench

namespace eval stg {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell STG
    variable ports {RIN AOUT ENR RESET_B AIN ROUT EN VDD VSS}

    # Answer delays of the sender and the receiver in seconds
    variable environments {prompt 50e-12 slow 2e-9}

    # Reset, edges and the ENR delay in seconds
    variable release 2e-9
    variable edge 50e-12
    variable delay 1e-9

    # Stand-in for the DATALAT row on each EN: four latch gates of about 1 fF and 2.5 fF of Metal3
    # out and back, with the 10 ohms of the wire between its halves
    variable wire_near 1.25e-15
    variable wire 10
    variable row 5.25e-15

    # Latch stand-ins in farads and ohms
    variable store 2e-15
    variable switch 1e3

    # Run lengths in seconds
    variable fill_stop 40e-9
    variable wait 20e-9
    variable enable 16e-9
    variable drain_stop 40e-9
    variable drain_wait 10e-9
    variable cycle_stop 40e-9

    # Largest time steps in seconds. The cycle run takes the finer step, because at 20 ps its cycle
    # came out 1.3 % longer than at 2 ps with reltol 1e-4, and at 5 ps 0.2 % longer, while the holds
    # moved by under 0.4 ps.
    variable step 20e-12
    variable cycle_step 5e-12

    # Edges measured on each signal, and the cycle window in whole cycles
    variable edges 8
    variable settle 4
    variable cycles 8

    # Words of the drain run, alternating as the sender's toggle gives them, and the shares of the
    # supply that read as a bit
    variable sent {1 0}
    variable low_share 0.2
    variable high_share 0.8

    variable results [dict create]
}
source [file join $stg::root char ngspice.tcl]
source [file join $stg::root char pool.tcl]

# List the measures of a run
proc stg::names {run} {
    variable edges
    variable settle
    variable cycles
    if {$run eq "cycle"} {
        set signals {rin1 ain1}
        set count [expr {$settle + $cycles + 1}]
    } else {
        set signals {rin1 ain1 enr1 ain2 enr2 rout2}
        set count $edges
    }
    set names {}
    foreach signal $signals {
        for {set k 1} {$k <= $count} {incr k} {
            lappend names ${signal}_rise$k
        }
    }
    if {$run eq "drain"} {
        for {set k 1} {$k <= $count} {incr k} {
            lappend names q2_word$k
        }
    }
    return $names
}

# Place one stage, its nets given by port
proc stg::instance {name order nets} {
    variable cell
    set line $name
    foreach port $order {
        if {![dict exists $nets $port]} {
            error "$cell has a port $port that the bench does not drive"
        }
        append line " " [dict get $nets $port]
    }
    return "$line $cell"
}

# Write the deck of one run
proc stg::deck {header netlist order run environment} {
    variable environments
    variable release
    variable edge
    variable delay
    variable wire_near
    variable wire
    variable row
    variable store
    variable switch
    variable fill_stop
    variable enable
    variable drain_stop
    variable cycle_stop
    variable step
    variable cycle_step
    variable sent
    if {![dict exists $environments $environment]} {
        error "no environment $environment"
    }
    set answer [dict get $environments $environment]
    switch -- $run {
        fill {
            set stop $fill_stop
            set enabled 0
        }
        drain {
            set stop $drain_stop
            set enabled "pwl(0 0 $enable 0 [format %.6g [expr {$enable + $edge}]] {vdd})"
        }
        cycle {
            set stop $cycle_stop
            set step $cycle_step
            set enabled "{vdd}"
        }
        default {
            error "no run $run"
        }
    }
    set delayed [expr {$run ne "cycle"}]

    # Connect the stages, with ENR straight from the row in the cycle run
    set first [dict create RIN rin1 AOUT ain2 ENR enr1 RESET_B reset_b AIN ain1 ROUT rout1 EN en1 \
        VDD vdd VSS vss]
    set second [dict create RIN rout1 AOUT aout2 ENR enr2 RESET_B reset_b AIN ain2 ROUT rout2 EN en2 \
        VDD vdd VSS vss]
    if {!$delayed} {
        dict set first ENR row1
        dict set second ENR row2
    }
    set lines [list \
        "STG two-stage $run run, $environment environment" \
        ".include $header" \
        ".include $netlist" \
        "" \
        "* Supplies and reset" \
        "vvdd vdd 0 {vdd}" \
        "vvss vss 0 0" \
        "vreset reset_b 0 pwl(0 0 $release 0 [format %.6g [expr {$release + $edge}]] {vdd})" \
        "" \
        "* Stages" \
        [instance xs1 $order $first] \
        [instance xs2 $order $second] \
        "" \
        "* DATALAT row stand-ins" \
        "cnear1 en1 0 $wire_near" \
        "rwire1 en1 row1 $wire" \
        "crow1 row1 0 $row" \
        "cnear2 en2 0 $wire_near" \
        "rwire2 en2 row2 $wire" \
        "crow2 row2 0 $row" \
        ""]

    # Delay ENR with a digital buffer between bridges. A lossless line would need an ideal driver and
    # a matched end to keep its reflections off ENR.
    if {$delayed} {
        lappend lines \
            "* ENR [format %g [expr {$delay * 1e9}]] ns after the far end of each row" \
            "arow \[row1 row2\] \[row1_d row2_d\] threshold" \
            "alate1 row1_d enr1_d late" \
            "alate2 row2_d enr2_d late" \
            "aenr \[enr1_d enr2_d\] \[enr1 enr2\] drive" \
            ".model late d_buffer(rise_delay=$delay fall_delay=$delay)" \
            ""
    }

    # Latch one bit in each stage
    lappend lines \
        "* Latch stand-ins, each switch driven by minus its row so that it is closed while the row" \
        "* is below half the supply" \
        "slatch1 d store1 0 row1 latch" \
        "cstore1 store1 0 $store" \
        "eq1 q1 0 store1 0 1" \
        "slatch2 q1 store2 0 row2 latch" \
        "cstore2 store2 0 $store" \
        "eq2 q2 0 store2 0 1" \
        ".model latch sw(vt={-vdd/2} ron=$switch roff=1e12)" \
        "" \
        "* Environment inputs at half the supply" \
        "asense \[reset_b ain1 rout2 enable\] \[reset_d ain1_d rout2_d enable_d\] threshold" \
        "apull one_d high" \
        ""

    # Stop the sender of the drain run once its words are taken
    set inputs "reset_d ~ain1_d"
    if {$run eq "drain"} {
        lappend lines "* Words taken"
        set previous one_d
        for {set k 1} {$k <= [llength $sent]} {incr k} {
            lappend lines "ataken$k $previous ain1_d null null taken${k}_d null taken"
            set previous taken${k}_d
        }
        lappend lines ".model taken d_dff(ic=0 clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)" ""
        append inputs " ~$previous"
    }

    # Answer from the sender and the receiver
    lappend lines \
        "* Sender, held off until reset ends so that the first RIN is a rise that the measures count." \
        "* D takes the next word 1 ps after AIN crosses half the supply." \
        "asend \[$inputs\] rin1_d answer" \
        "aword one_d ain1_d null null d_d null word" \
        ".model word d_tff(ic=[lindex $sent 0] clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)" \
        "" \
        "* Receiver, answering ROUT of stage 2 while enabled" \
        "venable enable 0 $enabled" \
        "areceive \[rout2_d enable_d\] aout2_d answer" \
        "" \
        "* Environment outputs" \
        "adrive \[rin1_d d_d aout2_d\] \[rin1 d aout2\] drive" \
        ".model answer d_and(rise_delay=$answer fall_delay=$answer)" \
        ".model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)" \
        ".model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=$edge t_fall=$edge)" \
        ".model high d_pullup" \
        "" \
        ".option method=gear reltol=1e-3" \
        ".tran 1p $stop 0 $step" \
        "" \
        "* Rises through half the supply, failing past the last one"

    # Measure every edge, and Q of stage 2 as each word arrives
    set reads {}
    foreach name [names $run] {
        if {[regexp {^(\w+)_rise(\d+)$} $name -> signal k]} {
            lappend lines ".meas tran $name WHEN v($signal)={vdd/2} RISE=$k"
        } elseif {[regexp {^q2_word(\d+)$} $name -> k]} {
            lappend reads ".meas tran $name FIND v(q2) WHEN v(rout2)={vdd/2} RISE=$k"
        }
    }
    if {$reads ne ""} {
        lappend lines "" "* Q of stage 2 as each word arrives" {*}$reads
    }
    lappend lines \
        "" \
        ".control" \
        "set num_threads=1" \
        "run" \
        "echo \"$ngspice::marker\"" \
        "" \
        "* Quit before the end of the deck, or ngspice -b runs the analysis again" \
        "quit" \
        ".endc" \
        "" \
        ".end"
    return [join $lines \n]\n
}

# Read the measures of a run, one that failed for want of its edge as absent
proc stg::measures {text names} {
    set number $ngspice::number
    if {[regexp -line {^.*(?:Timestep too small|simulation\(s\) aborted).*$} $text line]} {
        error "ngspice stopped the run: [string trim $line]"
    }
    set values [dict create]
    set reasons [dict create]
    set complete 0
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[string trim $line] eq $ngspice::marker} {
            set complete 1
            continue
        }

        # Keep the reason that ngspice gives before a failed measure
        if {[regexp {^\s*Error: measure\s+(\w+)\s+[^:]*:\s*(.*?)\s*$} $line -> name reason]} {
            dict set reasons [string tolower $name] $reason
            continue
        }

        # Take a measure as absent only when its edge lies outside the run
        if {[regexp {^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!?\s*$} $line -> name]} {
            set name [string tolower $name]
            if {$name ni $names} {
                continue
            }
            if {[dict exists $values $name]} {
                error "ngspice: line $count gives $name a second time"
            }
            set reason [expr {[dict exists $reasons $name] ? [dict get $reasons $name] : ""}]
            if {$reason ne "out of interval"} {
                error "ngspice: measure $name failed[expr {$reason eq "" ? "" : ": $reason"}]"
            }
            dict set values $name {}
            continue
        }
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice: error at line $count: [string trim $line]"
        }

        # Read a measured value
        if {![regexp {^(\w+)\s+=\s} $line]} {
            continue
        }
        if {![regexp "^(\\w+)\\s+=\\s+($number)(\\s.*)?\$" $line -> name value]} {
            error "ngspice: cannot read line $count: \"[string trim $line]\""
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "ngspice: line $count gives $name a second time"
        }
        dict set values $name [expr {double($value)}]
    }
    if {!$complete} {
        error "ngspice: the output ends before \"$ngspice::marker\", so the run was cut short"
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice: no result for measure $name"
        }
    }
    return $values
}

# Give the times of the rises of one signal, which stop at the first failed measure. A counted signal
# must end on a failed measure, so that every rise of the run is known.
proc stg::rises {values signal {counted 1}} {
    set times {}
    set k 1
    while {[dict exists $values ${signal}_rise$k]} {
        set time [dict get $values ${signal}_rise$k]
        if {$time eq ""} {
            break
        }
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            error "rise $k of $signal at $time s does not come after rise [expr {$k - 1}]"
        }
        lappend times $time
        incr k
    }
    if {![dict exists $values ${signal}_rise$k]} {
        if {!$counted} {
            return $times
        }
        error "$signal rises at each of the [llength $times] rises that the deck measures, so its count is not known"
    }
    incr k
    while {[dict exists $values ${signal}_rise$k]} {
        if {[dict get $values ${signal}_rise$k] ne ""} {
            error "$signal has rise $k measured after rise [llength $times] was the last"
        }
        incr k
    }
    return $times
}

# Count the words taken before a RIN that gets no AIN for wait seconds up to stop
proc stg::capacity {rin ain stop wait} {
    if {[llength $rin] != [llength $ain] + 1} {
        error "RIN of stage 1 rises [llength $rin] times and AIN [llength $ain] times, where the last RIN should be the one left without AIN"
    }
    set last [lindex $rin end]
    if {[llength $ain] > 0 && $last <= [lindex $ain end]} {
        error "the last RIN rise at $last s comes before the last AIN rise"
    }
    if {$stop - $last < $wait} {
        error [format "the last RIN rise at %.3f ns leaves %.3f ns of the run, under the wait of %.3f ns" \
            [expr {$last * 1e9}] [expr {($stop - $last) * 1e9}] [expr {$wait * 1e9}]]
    }
    return [llength $ain]
}

# Read the words that arrive, Q of stage 2 at each rise of its ROUT, as pairs of time and bit
proc stg::arrivals {values vdd stop wait} {
    variable low_share
    variable high_share
    set words {}
    foreach time [rises $values rout2] {
        set k [expr {[llength $words] + 1}]
        if {![dict exists $values q2_word$k] || [dict get $values q2_word$k] eq ""} {
            error "ROUT of stage 2 rises at $time s but Q was not read"
        }
        set level [dict get $values q2_word$k]

        # Read a level between the bit thresholds as no bit, so that it never matches a word sent
        if {$level >= $high_share * $vdd} {
            set bit 1
        } elseif {$level <= $low_share * $vdd} {
            set bit 0
        } else {
            set bit x
        }
        lappend words [list $time $bit]
    }
    set k [expr {[llength $words] + 1}]
    if {[dict exists $values q2_word$k] && [dict get $values q2_word$k] ne ""} {
        error "Q of stage 2 was read at word $k, which never arrived"
    }

    # Check that a later word would have been seen
    if {[llength $words] > 0} {
        set last [lindex $words end 0]
        if {$stop - $last < $wait} {
            error [format "the last word arrives at %.3f ns, under %.3f ns before the end of the run" \
                [expr {$last * 1e9}] [expr {$wait * 1e9}]]
        }
    }
    return $words
}

# Compare the words that arrive with the words sent, in order
proc stg::compare {sent arrived} {
    set verdicts {}
    set wrong 0
    set count [expr {max([llength $sent], [llength $arrived])}]
    for {set i 0} {$i < $count} {incr i} {
        if {$i >= [llength $arrived]} {
            lappend verdicts absent
        } elseif {$i >= [llength $sent]} {
            lappend verdicts extra
            incr wrong
        } elseif {[lindex $arrived $i] ne [lindex $sent $i]} {
            lappend verdicts wrong
            incr wrong
        } else {
            lappend verdicts right
        }
    }
    return [dict create drained [llength $arrived] wrong $wrong verdicts $verdicts]
}

# Give the time from each ENR rise to the AIN rise of the same word. Pair the rises by count, because
# each word closes the latches once, so an AIN that runs ahead of its ENR gives a negative time.
proc stg::holds {enr ain} {
    if {[llength $enr] < [llength $ain]} {
        error "AIN rises [llength $ain] times but ENR only [llength $enr] times"
    }
    set list {}
    foreach a $ain e [lrange $enr 0 [expr {[llength $ain] - 1}]] {
        lappend list [expr {$a - $e}]
    }
    return $list
}

# Pick the least of named values as a pair of name and value
proc stg::least {pairs} {
    set best {}
    foreach pair $pairs {
        lassign $pair name value
        if {![string is double -strict $value]} {
            error "$name has a value \"$value\" that is not a number"
        }
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    if {$best eq ""} {
        error "no value to pick from"
    }
    return $best
}

# Give the steady cycle of stage 1 over a window of whole cycles, and the RIN to AIN delay of its
# first word. Later words wait for the stage to empty, so their delay holds part of the cycle.
proc stg::cycle {rin ain settle cycles} {
    set last [expr {$settle + $cycles}]
    if {[llength $ain] <= $last} {
        error "AIN of stage 1 rises [llength $ain] times, short of the [expr {$last + 1}] that the window needs"
    }
    if {[llength $rin] < $last} {
        error "RIN of stage 1 rises [llength $rin] times, short of the $last that the window needs"
    }
    set period [expr {([lindex $ain $last] - [lindex $ain $settle]) / $cycles}]
    set latency [expr {[lindex $ain 0] - [lindex $rin 0]}]
    if {$latency <= 0} {
        error "the first AIN rise of stage 1 does not come after its first RIN rise"
    }
    return [dict create period $period latency $latency]
}

# Keep the measures of one pool run
proc stg::store {key names text} {
    variable results
    dict set results $key [measures $text $names]
}

# Run every deck through the pool
proc stg::simulate {setup runs} {
    variable results
    dict with setup {}
    foreach {run environment} $runs {
        set key ${run}_$environment
        set names [names $run]
        pool::submit [file join $directory $key] [deck $header $netlist $order $run $environment] \
            [list stg::store $key $names]
    }
    pool::wait
    return $results
}

# Give times in nanoseconds for a progress line
proc stg::nanoseconds {times} {
    set list {}
    foreach time $times {
        lappend list [format %.3f [expr {$time * 1e9}]]
    }
    return [join $list ", "]
}

# Judge the fill and drain runs of one environment
proc stg::judge {fill drain vdd} {
    variable fill_stop
    variable wait
    variable enable
    variable drain_stop
    variable drain_wait
    variable sent

    # Words taken with AOUT low
    set rin [rises $fill rin1]
    set ain [rises $fill ain1]
    set capacity [capacity $rin $ain $fill_stop $wait]
    puts [format "stg: fill took words at %s ns, and RIN at %.3f ns got no AIN in the %.0f ns after it" \
        [nanoseconds $ain] [expr {[lindex $rin end] * 1e9}] [expr {($fill_stop - [lindex $rin end]) * 1e9}]]

    # Words that arrive on drain
    set taken [rises $drain ain1]
    set early 0
    foreach time $taken {
        if {$time < $enable} {
            incr early
        }
    }
    puts [format "stg: drain took words at %s ns, %d of them before the receiver starts at %.0f ns" \
        [nanoseconds $taken] $early [expr {$enable * 1e9}]]
    set arrived {}
    set times {}
    foreach pair [arrivals $drain $vdd $drain_stop $drain_wait] {
        lassign $pair time bit
        lappend times $time
        lappend arrived $bit
    }
    set compared [compare $sent $arrived]
    set words {}
    foreach verdict [dict get $compared verdicts] bit $arrived {
        lappend words "[expr {$bit eq "" ? "-" : $bit}] $verdict"
    }
    puts "stg: drain sent [join $sent ", "], and words arrived at [nanoseconds $times] ns as [join $words ", "]"

    # Least ENR to AIN time of every word in both runs
    set pairs {}
    foreach values [list $fill $drain] name {fill drain} {
        foreach stage {1 2} {
            set k 0
            foreach hold [holds [rises $values enr$stage] [rises $values ain$stage]] {
                lappend pairs [list "$name run, AIN$stage rise [incr k]" $hold]
            }
        }
    }
    lassign [least $pairs] where hold
    puts "stg: least hold of [llength $pairs] AIN rises in the $where"
    return [dict create capacity $capacity drained [dict get $compared drained] \
        wrong [dict get $compared wrong] hold $hold]
}

# Read the run setup that signoff gives the command
proc stg::setup {} {
    variable cell
    variable ports
    return [ngspice::command_setup $cell $ports \
        {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}]
}

proc stg::main {} {
    variable environments
    variable settle
    variable cycles
    set setup [setup]
    set vdd [dict get $setup vdd]
    set pool::workers [pool::count]
    puts "stg: [dict get $setup corner] at $vdd V and [dict get $setup temp] C, up to $pool::workers ngspice runs at a time in [dict get $setup directory]"

    # Run both environments and the cycle run at once
    set runs {}
    dict for {environment answer} $environments {
        lappend runs fill $environment drain $environment
    }
    lappend runs cycle prompt
    set results [simulate $setup $runs]

    # Report each environment
    dict for {environment answer} $environments {
        puts [format "stg: %s environment, sender and receiver answer after %g ps" $environment \
            [expr {$answer * 1e12}]]
        set judged [judge [dict get $results fill_$environment] [dict get $results drain_$environment] $vdd]
        puts "capacity_words = [dict get $judged capacity]"
        puts "drained_words = [dict get $judged drained]"
        puts "wrong_words = [dict get $judged wrong]"
        puts "hold_ps = [format %.2f [expr {[dict get $judged hold] * 1e12}]]"
    }

    # Report the cycle without the ENR delay
    set values [dict get $results cycle_prompt]
    set cycle [cycle [rises $values rin1 0] [rises $values ain1 0] $settle $cycles]
    puts "stg: cycle run, ENR straight from the row, AIN rises [expr {$settle + 1}] to [expr {$settle + $cycles + 1}] of stage 1, RIN to AIN of the first word"
    puts "cycle_ps = [format %.2f [expr {[dict get $cycle period] * 1e12}]]"
    puts "rin_to_ain_ps = [format %.2f [expr {[dict get $cycle latency] * 1e12}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stg::main} message]} {
        puts stderr "stg: $message"
        exit 1
    }
}
