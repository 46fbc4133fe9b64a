# MUTEX2 metastability bench

namespace eval mutex2 {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell MUTEX2
    variable ports {R1 R2 G1 G2 VDD VSS}

    # Requests, loads and run length in seconds and farads
    variable slew 80e-12
    variable load 5e-15
    variable start 200e-12
    variable stop 4e-9
    variable step 2e-12

    # Balance search and the separations measured around it
    variable bracket 50e-12
    variable steps 32
    variable decades {-18 -17 -16 -15 -14 -13 -12 -11}

    # Fit tau from 1e-17 to 1e-13 s only. Above it the request slew bends the delays off the line,
    # and below it the balance is known to about 2e-20 s and ngspice decides the winner from its own
    # noise near 3e-21 s.
    variable window {-17 -13}
    variable linearity 0.02

    variable measures {lower_max g1_max g2_max g1_end g2_end g1_rise g2_rise}
    variable rises {g1_rise g2_rise}
    variable count 0
    variable results [dict create]
}
source [file join $mutex2::root char ngspice.tcl]
source [file join $mutex2::root char pool.tcl]

# Write the deck of one run, R2 starting sep seconds after R1
proc mutex2::deck {header netlist order sep} {
    variable cell
    variable slew
    variable load
    variable start
    variable stop
    variable step
    set ramp [format %.17g [expr {$slew / 0.6}]]
    set early [format %.17g $start]
    set late [format %.17g [expr {$start + $sep}]]
    set lines [list \
        "MUTEX2 metastability run, R2 [format %.6g $sep] s after R1" \
        ".include $header" \
        ".include $netlist" \
        "" \
        "* Supplies" \
        "vvdd vdd 0 {vdd}" \
        "vvss vss 0 0" \
        "" \
        "* Requests as straight ramps from behavioural sources, because PWL sources stop ngspice with" \
        "* \"Timestep too small\" when their corners lie within about 2e-17 s" \
        "br1 r1 0 v = {vdd} * min(max((time - $early) / $ramp, 0), 1)" \
        "br2 r2 0 v = {vdd} * min(max((time - $late) / $ramp, 0), 1)" \
        "" \
        "* Cell with equal loads" \
        "xdut [string tolower $order] $cell" \
        "cg1 g1 0 $load" \
        "cg2 g2 0 $load" \
        "blower lower 0 v = min(v(g1), v(g2))" \
        "" \
        ".option method=gear reltol=1e-4" \
        ".tran 1p $stop 0 $step" \
        "" \
        "* Lower grant, highest and final levels" \
        ".meas tran lower_max MAX v(lower)" \
        ".meas tran g1_max MAX v(g1)" \
        ".meas tran g2_max MAX v(g2)" \
        ".meas tran g1_end FIND v(g1) AT=$stop" \
        ".meas tran g2_end FIND v(g2) AT=$stop" \
        "" \
        "* Last rise of each grant, which fails for a grant that never reaches half the supply" \
        ".meas tran g1_rise WHEN v(g1)={vdd/2} RISE=LAST" \
        ".meas tran g2_rise WHEN v(g2)={vdd/2} RISE=LAST" \
        "" \
        ".control" \
        "set num_threads=1" \
        "run" \
        "echo \"$ngspice::marker\"" \
        "" \
        "* Quit here, because ngspice -b runs the analysis a second time after the control block otherwise" \
        "quit" \
        ".endc" \
        "" \
        ".end"]
    return [join $lines \n]\n
}

# Read one run: its winner, the shares of the supply and the grant delay
proc mutex2::outcome {text vdd sep} {
    variable measures
    variable rises
    variable start
    variable slew

    # Refuse an aborted run, because ngspice then exits 0 and prints no measure
    if {[regexp -line {^.*(?:Timestep too small|simulation\(s\) aborted).*$} $text line]} {
        error "ngspice stopped the run: [string trim $line]"
    }
    set found [ngspice::parse $text $measures $rises]

    # Find the grants that end high
    set high {}
    foreach grant {g1 g2} {
        if {[dict get $found ${grant}_end] > $vdd / 2.0} {
            lappend high $grant
        }
    }
    set winner none
    if {[llength $high] == 1} {
        set winner [string toupper [lindex $high 0]]
    }

    # Take the highest level of every grant that ends low
    set filter {}
    foreach grant {g1 g2} {
        if {$grant in $high} {
            continue
        }
        set share [expr {[dict get $found ${grant}_max] / $vdd}]
        if {$filter eq "" || $share > $filter} {
            set filter $share
        }
    }

    # Time the winner from the later request at half the supply
    set delay {}
    if {$winner ne "none"} {
        set name [string tolower $winner]_rise
        if {![dict exists $found $name]} {
            error "$winner ends high but its rise through half the supply was not measured"
        }
        set later [expr {$start + max(0.0, $sep) + $slew / 0.6 / 2.0}]
        set delay [expr {[dict get $found $name] - $later}]
    }
    return [dict create separation $sep winner $winner \
        exclusive [expr {[dict get $found lower_max] / $vdd}] filter $filter delay $delay]
}

# Keep the result of one pool run
proc mutex2::store {index vdd sep text} {
    variable results
    dict set results $index [outcome $text $vdd $sep]
}

# Run separations through the pool and give their results in the same order
proc mutex2::simulate {setup separations} {
    variable count
    variable results
    dict with setup {}
    set indexes {}
    foreach sep $separations {
        set index [incr count]
        set folder [file join $directory [format run%03d $index]]
        pool::submit $folder [deck $header $netlist $order $sep] [list mutex2::store $index $vdd $sep]
        lappend indexes $index
    }
    pool::wait
    set list {}
    foreach index $indexes {
        lappend list [dict get $results $index]
    }
    return $list
}

# Find the balance separation by bisection, with judge giving the results of a list of separations
proc mutex2::bisect {low high steps judge} {
    lassign [{*}$judge [list $low $high]] first last
    set runs [list $first $last]
    set low_winner [dict get $first winner]
    set high_winner [dict get $last winner]
    puts "mutex2: bracket [format %.4g $low] s gives $low_winner, [format %.4g $high] s gives $high_winner"

    # Check the bracket ends
    foreach end [list $first $last] {
        if {[dict get $end winner] eq "none"} {
            error "the bracket end at [format %.4g [dict get $end separation]] s is undecided"
        }
    }
    if {$low_winner eq $high_winner} {
        error "both bracket ends give $low_winner, so the bracket holds no balance"
    }

    # Halve the bracket a fixed number of times
    set done 0
    set undecided 0
    while {$done < $steps} {
        set middle [expr {($low + $high) / 2.0}]
        set result [lindex [{*}$judge [list $middle]] 0]
        lappend runs $result
        incr done
        set winner [dict get $result winner]
        puts "mutex2: step $done of $steps at [format %.6e $middle] s gives $winner"
        if {$winner eq $low_winner} {
            set low $middle
        } elseif {$winner eq $high_winner} {
            set high $middle
        } else {
            # Stop at an undecided midpoint and take it as the balance. Neither grant settled within
            # the run, so the midpoint lies inside the metastable window, and no half can be chosen.
            set undecided 1
            break
        }
    }
    set balance [expr {$undecided ? $middle : ($low + $high) / 2.0}]
    return [dict create balance $balance steps $done undecided $undecided \
        low_winner $low_winner high_winner $high_winner width [expr {$high - $low}] runs $runs]
}

# List the offsets from the balance, the balance itself first
proc mutex2::offsets {} {
    variable decades
    set list {0.0}
    foreach decade $decades {
        set distance [expr {double("1e$decade")}]
        lappend list [expr {-$distance}] $distance
    }
    return $list
}

# Check that every run off the balance is won by the side of its bracket end
proc mutex2::check_sides {rows low_winner high_winner} {
    foreach row $rows {
        lassign $row offset result
        if {$offset == 0} {
            continue
        }
        set expected [expr {$offset > 0 ? $high_winner : $low_winner}]
        set winner [dict get $result winner]
        if {$winner ne $expected} {
            error "the run at [format %+.0e $offset] s from the balance gives $winner where $expected was expected"
        }
    }
}

# Give the fit points of one side as pairs of distance from the balance and grant delay
proc mutex2::side_points {rows sign} {
    variable window
    lassign $window least most
    set points {}
    foreach row $rows {
        lassign $row offset result
        set distance [expr {abs($offset)}]
        if {$offset * $sign <= 0} {
            continue
        }
        if {$distance < 0.999 * double("1e$least") || $distance > 1.001 * double("1e$most")} {
            continue
        }
        lappend points [list $distance [dict get $result delay]]
    }
    return $points
}

# Fit delay = t0 - tau ln(d) by least squares, refusing points off the line
proc mutex2::fit {points} {
    variable linearity
    if {[llength $points] < 3} {
        error "the fit needs at least 3 points and has [llength $points]"
    }
    foreach pair $points {
        if {[llength $pair] != 2} {
            error "fit point \"$pair\" is not a distance and a delay"
        }
        lassign $pair distance delay
        if {![string is double -strict $distance] || $distance <= 0} {
            error "fit point \"$pair\" has a distance that is not a number above zero"
        }
        if {![string is double -strict $delay]} {
            error "fit point \"$pair\" has a delay that is not a number"
        }
    }

    # Solve the normal equations in ln(d)
    set count [llength $points]
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach pair $points {
        lassign $pair distance delay
        set x [expr {log($distance)}]
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $delay}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $delay}]
    }
    set denominator [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$denominator <= 1e-12 * $count * $sum_xx} {
        error "the fit points share one distance"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $denominator}]
    set intercept [expr {($sum_y - $slope * $sum_x) / $count}]
    set tau [expr {-$slope}]
    if {$tau <= 0} {
        error "the delay does not grow as the separation shrinks (tau [format %.3g [expr {$tau * 1e12}]] ps)"
    }

    # Compare the largest residual with the span of the delays
    set residual 0.0
    set delays {}
    foreach pair $points {
        lassign $pair distance delay
        set residual [expr {max($residual, abs($delay - $intercept - $slope * log($distance)))}]
        lappend delays $delay
    }
    set span [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]
    set share [expr {$residual / $span}]
    if {$share > $linearity} {
        error [format "the delays are not log-linear: the largest residual of %.2f ps is %.2f %% of their %.1f ps span, above %.1f %%" \
            [expr {$residual * 1e12}] [expr {$share * 100}] [expr {$span * 1e12}] [expr {$linearity * 100}]]
    }
    return [dict create tau $tau t0 $intercept residual $residual share $share]
}

# Pick the largest shares over every run, with the separation that gave each
proc mutex2::worst {results} {
    set exclusive {}
    set filter {}
    foreach result $results {
        set value [dict get $result exclusive]
        if {$exclusive eq "" || $value > [lindex $exclusive 0]} {
            set exclusive [list $value [dict get $result separation]]
        }
        set value [dict get $result filter]
        if {$value ne "" && ($filter eq "" || $value > [lindex $filter 0])} {
            set filter [list $value [dict get $result separation]]
        }
    }
    if {$exclusive eq ""} {
        error "no run to judge"
    }
    if {$filter eq ""} {
        error "no run has a grant that ends low"
    }
    return [dict create exclusive [lindex $exclusive 0] exclusive_at [lindex $exclusive 1] \
        filter [lindex $filter 0] filter_at [lindex $filter 1]]
}

# Print the runs around the balance
proc mutex2::print_rows {rows} {
    puts [format "mutex2: %10s  %-6s  %9s  %8s  %8s" "offset s" winner "delay ps" "lower" "loser"]
    foreach row $rows {
        lassign $row offset result
        dict with result {}
        set delay_text [expr {$delay eq "" ? "-" : [format %.2f [expr {$delay * 1e12}]]}]
        set filter_text [expr {$filter eq "" ? "-" : [format %.5f $filter]}]
        puts [format "mutex2: %10s  %-6s  %9s  %8.5f  %8s" \
            [expr {$offset == 0 ? "balance" : [format %+.0e $offset]}] $winner $delay_text $exclusive $filter_text]
    }
}

# Read the run setup that signoff gives the command
proc mutex2::setup {} {
    variable cell
    variable ports
    return [ngspice::command_setup $cell $ports {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}]
}

proc mutex2::main {} {
    variable bracket
    variable steps
    variable window
    set setup [setup]
    set pool::workers [pool::count]
    puts "mutex2: [dict get $setup corner] at [dict get $setup vdd] V, up to $pool::workers ngspice runs at a time in [dict get $setup directory]"

    # Search the balance
    set search [bisect [expr {-$bracket}] $bracket $steps [list mutex2::simulate $setup]]
    set balance [dict get $search balance]
    if {[dict get $search undecided]} {
        puts "mutex2: balance taken at the undecided midpoint after [dict get $search steps] steps"
    } else {
        puts "mutex2: balance inside a bracket of [format %.3g [dict get $search width]] s"
    }

    # Measure at and around the balance
    set offsets [offsets]
    set separations {}
    foreach offset $offsets {
        lappend separations [expr {$balance + $offset}]
    }
    set rows {}
    foreach offset $offsets result [simulate $setup $separations] {
        lappend rows [list $offset $result]
    }
    print_rows $rows

    # Report the shares over every run
    set runs [dict get $search runs]
    foreach row $rows {
        lappend runs [lindex $row 1]
    }
    set worst [worst $runs]
    puts "mutex2: [llength $runs] runs, lower grant worst at [format %.6e [dict get $worst exclusive_at]] s, loser worst at [format %.6e [dict get $worst filter_at]] s"
    puts "exclusive_share = [format %.5f [dict get $worst exclusive]]"
    puts "filter_share = [format %.5f [dict get $worst filter]]"
    puts "balance_fs = [format %.6g [expr {$balance * 1e15}]]"
    puts "bisection_steps = [dict get $search steps]"

    # Fit tau on each side and report the slower
    check_sides $rows [dict get $search low_winner] [dict get $search high_winner]
    set taus {}
    foreach sign {-1 1} winner [list [dict get $search low_winner] [dict get $search high_winner]] {
        if {[catch {fit [side_points $rows $sign]} fitted]} {
            error "$winner side: $fitted"
        }
        set tau [expr {[dict get $fitted tau] * 1e12}]
        lappend taus $tau
        puts [format "mutex2: %s side over 1e%d to 1e%d s, largest residual %.2f %% of the span" \
            $winner {*}$window [expr {[dict get $fitted share] * 100}]]
        puts "tau_[string tolower $winner]_ps = [format %.3f $tau]"
    }
    puts "tau_ps = [format %.3f [tcl::mathfunc::max {*}$taus]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mutex2::main} message]} {
        puts stderr "mutex2: $message"
        exit 1
    }
}
