# Stimuli and measures

namespace eval measure {
    # Library thresholds, as shares of the supply
    variable delay_at 0.5
    variable slew_low 0.2
    variable slew_high 0.8
}

# Give the full-swing time of a straight ramp with this 20 to 80% slew
proc measure::ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

# Give PWL points that hold a level, then ramp at each edge time in turn
proc measure::pwl {level vdd edges} {
    set value [expr {$level ? $vdd : 0.0}]
    set points [list 0 $value]
    foreach {time slew} $edges {
        set next [expr {$value == 0.0 ? $vdd : 0.0}]
        lappend points [format %.6g $time] $value \
            [format %.6g [expr {$time + [ramp $slew]}]] $next
        set value $next
    }
    lappend points 1 $value
    return $points
}

# Check an edge name
proc measure::edge {edge} {
    if {$edge ni {rise fall}} {
        error "measure: edge '$edge' is neither rise nor fall"
    }
    return $edge
}

# Write a delay measure between the 50% crossings of two nodes
proc measure::delay {name from from_edge to to_edge vdd after} {
    variable delay_at
    set level [expr {$vdd * $delay_at}]
    return "meas tran $name trig v($from) val=$level td=$after [edge $from_edge]=1\
        targ v($to) val=$level td=$after [edge $to_edge]=1"
}

# Write a slew measure between the 20 and 80% crossings of one node
proc measure::slew {name node node_edge vdd after} {
    variable slew_low
    variable slew_high
    set low [expr {$vdd * $slew_low}]
    set high [expr {$vdd * $slew_high}]
    if {[edge $node_edge] eq "rise"} {
        lassign [list $low $high] first second
    } else {
        lassign [list $high $low] first second
    }
    return "meas tran $name trig v($node) val=$first td=$after $node_edge=1\
        targ v($node) val=$second td=$after $node_edge=1"
}

# Write a charge measure of one source over a window
proc measure::charge {name source from to} {
    return "meas tran $name integ i($source) from=$from to=$to"
}

# Write an average current measure over a window
proc measure::current {name source from to} {
    return "meas tran $name avg i($source) from=$from to=$to"
}

# Write a voltage measure at one time
proc measure::level {name node at} {
    return "meas tran $name find v($node) at=$at"
}

# Write the highest or lowest voltage over a window
proc measure::extreme {name kind node from to} {
    if {$kind ni {max min}} {
        error "measure: extreme '$kind' is neither max nor min"
    }
    return "meas tran $name $kind v($node) from=$from to=$to"
}

# Pick the slowest of several side states: a list of state and value pairs
proc measure::slowest {candidates} {
    if {[llength $candidates] == 0} {
        error "measure: no side state to pick from"
    }
    set best ""
    foreach {state value} $candidates {
        if {![string is double -strict $value]} {
            error "measure: side state {$state} has no number but '$value'"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $state $value]
        }
    }
    return $best
}
