# Bracket searches

# A search looks for the least value at which a run works, between lo, which must fail, and hi,
# which must work. It may widen the bracket a fixed number of times and then halves it a fixed
# number of times, so it ends after a known count of runs.

namespace eval search {}

# Start a search
proc search::new {lo hi {widen 2} {steps 12}} {
    if {![string is double -strict $lo] || ![string is double -strict $hi] || $lo >= $hi} {
        error "search: bracket {$lo $hi} is not a range"
    }
    return [dict create lo $lo hi $hi widen $widen steps $steps phase ends]
}

# Give the values the next run must try
proc search::probes {state} {
    dict with state {}
    switch -- $phase {
        ends    { return [list $lo $hi] }
        halve   { return [list [expr {($lo + $hi) / 2.0}]] }
        done    { return {} }
    }
}

# Take the outcomes of the probes, one boolean each, and move on
proc search::update {state outcomes} {
    dict with state {}
    set probes [probes $state]
    if {[llength $outcomes] != [llength $probes]} {
        error "search: [llength $probes] outcomes wanted, [llength $outcomes] given"
    }
    switch -- $phase {
        ends {
            lassign $outcomes at_lo at_hi
            if {!$at_lo && $at_hi} {
                dict set state phase [expr {$steps > 0 ? "halve" : "done"}]
                return $state
            }
            if {$widen <= 0} {
                error "search: no bracket between $lo and $hi: the run [expr {$at_lo ? "works" : "fails"}]\
                    at $lo and [expr {$at_hi ? "works" : "fails"}] at $hi"
            }

            # Widen about the middle and try the ends again
            set middle [expr {($lo + $hi) / 2.0}]
            set half [expr {$hi - $lo}]
            dict set state lo [expr {$middle - $half}]
            dict set state hi [expr {$middle + $half}]
            dict incr state widen -1
        }
        halve {
            set middle [lindex $probes 0]
            if {[lindex $outcomes 0]} {
                dict set state hi $middle
            } else {
                dict set state lo $middle
            }
            dict incr state steps -1
            if {[dict get $state steps] <= 0} {
                dict set state phase done
            }
        }
        done {
            error "search: the search has ended"
        }
    }
    return $state
}

# Give the least value known to work
proc search::result {state} {
    if {[dict get $state phase] ne "done"} {
        error "search: the search has not ended"
    }
    return [dict get $state hi]
}
