# Cell descriptions for the characteriser

namespace eval describe {
    variable cell
}

# Load cells/CELL/char.tcl into a description
proc describe::load {root name} {
    variable cell
    set path [file join $root cells $name char.tcl]
    if {![file isfile $path]} {
        error "describe: no characterisation description at $path"
    }
    set cell [dict create name $name inputs {} outputs {} arcs {} races {} pulses {} quiet {} \
        leakage {} statetable {} functions {} inner {}]
    namespace eval commands [list source $path]
    check
    return $cell
}

namespace eval describe::commands {}

# Name the pins
proc describe::commands::pins {inputs outputs} {
    dict set describe::cell inputs $inputs
    dict set describe::cell outputs $outputs
}

# Give the state table
proc describe::commands::statetable {inputs node rows} {
    dict set describe::cell statetable [dict create inputs $inputs node $node rows $rows]
}

# Give an output's function
proc describe::commands::output {pin function} {
    dict set describe::cell functions $pin $function
}

# Add a delay arc
proc describe::commands::arc {related output args} {
    set arc [dict create related $related output $output sense positive_unate type combinational \
        when "" rise {} fall {}]
    foreach {option value} $args {
        switch -- $option {
            -sense { dict set arc sense $value }
            -type  { dict set arc type $value }
            -when  { dict set arc when $value }
            -rise  { dict set arc rise $value }
            -fall  { dict set arc fall $value }
            default { error "describe: arc $related $output has an unknown option $option" }
        }
    }
    dict lappend describe::cell arcs $arc
}

# Read options that must all be given
proc describe::options {what entry names words} {
    foreach {option value} $words {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || $name ni $names} {
            error "describe: $what has an unknown option $option"
        }
        dict set entry $name $value
    }
    foreach name $names {
        if {![dict exists $entry $name]} {
            error "describe: $what has no -$name"
        }
    }
    return $entry
}

# Add a release race: constrained pin rising against the related pin falling
proc describe::commands::race {constrained related args} {
    set race [describe::options "race $constrained $related" \
        [dict create constrained $constrained related $related] {start output} $args]
    dict lappend describe::cell races $race
}

# Add a least pulse width
proc describe::commands::pulse {pin args} {
    dict lappend describe::cell pulses [describe::options "pulse $pin" [dict create pin $pin] {output states} $args]
}

# Add input edges that leave the outputs alone
proc describe::commands::quiet {pin states} {
    dict set describe::cell quiet $pin $states
}

# Name inner nodes that are pulled with the outputs, each to the level of a pin or its inverse (!PIN)
proc describe::commands::inner {nodes} {
    dict set describe::cell inner $nodes
}

# Add the leakage states
proc describe::commands::leakage {states} {
    dict set describe::cell leakage $states
}

# Check a state: every pin once, each 0 or 1
proc describe::state {state} {
    variable cell
    set pins [concat [dict get $cell inputs] [dict get $cell outputs]]
    if {[llength $state] % 2 != 0} {
        error "describe: state {$state} is not pin and value pairs"
    }
    foreach pin $pins {
        if {![dict exists $state $pin]} {
            error "describe: state {$state} has no value for $pin"
        }
        if {[dict get $state $pin] ni {0 1}} {
            error "describe: state {$state} gives $pin neither 0 nor 1"
        }
    }
    if {[dict size $state] != [llength $pins]} {
        error "describe: state {$state} names a pin the cell does not have"
    }
}

# Check the whole description
proc describe::check {} {
    variable cell
    set name [dict get $cell name]
    if {[llength [dict get $cell inputs]] == 0 || [llength [dict get $cell outputs]] == 0} {
        error "describe: $name has no pins"
    }
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc related] ni [dict get $cell inputs]} {
            error "describe: arc from [dict get $arc related], which is not an input of $name"
        }
        if {[dict get $arc output] ni [dict get $cell outputs]} {
            error "describe: arc to [dict get $arc output], which is not an output of $name"
        }
        foreach edge {rise fall} {
            foreach state [dict get $arc $edge] {
                state $state
            }
        }
    }
    # Races and pulses are run one way only: release rising against a falling input, with the
    # output starting low, and a low pulse that clears a stored one
    foreach race [dict get $cell races] {
        set start [dict get $race start]
        state $start
        if {[dict get $start [dict get $race constrained]] != 0 || [dict get $start [dict get $race related]] != 1
                || [dict get $start [dict get $race output]] != 0} {
            error "describe: race [dict get $race constrained] [dict get $race related] must start with\
                [dict get $race constrained] low, [dict get $race related] high and [dict get $race output] low"
        }
    }
    foreach pulse [dict get $cell pulses] {
        foreach state [dict get $pulse states] {
            state $state
            if {[dict get $state [dict get $pulse pin]] != 1 || [dict get $state [dict get $pulse output]] != 1} {
                error "describe: pulse [dict get $pulse pin] must start from states with\
                    [dict get $pulse pin] and [dict get $pulse output] high"
            }
        }
    }
    dict for {pin states} [dict get $cell quiet] {
        foreach state $states {
            state $state
        }
    }
    foreach state [dict get $cell leakage] {
        state $state
    }
    if {[catch {dict size [dict get $cell inner]}]} {
        error "describe: inner nodes of $name are not pairs of a node and a pin"
    }
    dict for {node pin} [dict get $cell inner] {
        if {![regexp {^\w+$} $node]} {
            error "describe: inner node \"$node\" of $name is not a plain net name"
        }
        if {![regexp {^!?(\w+)$} $pin -> follows]
                || $follows ni [concat [dict get $cell inputs] [dict get $cell outputs]]} {
            error "describe: inner node $node of $name follows \"$pin\", which is not a pin or its inverse"
        }
    }
}
