# Cell sizing runs

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable units {ps 1e12 V 1}
    variable tables [dict create]
}
source [file join $sizing::root char ngspice.tcl]

# Give the corners of the locked limits as name, process, supply and temperature
proc sizing::corners {} {
    variable root
    set result {}
    dict for {name corner} [ngspice::corners [file join $root signoff ihp_async.limits.toml]] {
        lappend result $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }
    return $result
}

# Record the sizing table of a cell
proc sizing::table {cell body} {
    variable units
    variable tables
    set keys {measures figures low high fight}
    if {[catch {dict size $body}]} {
        error "sizing table of $cell is not a list of keys and values"
    }
    foreach key [dict keys $body] {
        if {$key ni $keys} {
            error "sizing table of $cell has an unknown key $key"
        }
    }
    foreach key $keys {
        if {![dict exists $body $key]} {
            error "sizing table of $cell has no $key"
        }
    }
    dict with body {}

    # Check the figures and the checked levels against the measures
    if {[llength $figures] % 3 != 0} {
        error "figures of $cell are not triples of name, unit and formula"
    }
    foreach {name unit formula} $figures {
        if {![dict exists $units $unit]} {
            error "figure $name of $cell has an unknown unit $unit"
        }
    }
    if {[llength $fight] != 2} {
        error "fight of $cell must name the low and the high level"
    }
    foreach name [concat $low $high $fight] {
        if {$name ni $measures} {
            error "sizing table of $cell checks $name, which is not a measure"
        }
    }

    # Try every formula on dummy measures, so a misspelt name stops the tool before the runs
    set dummy [dict create]
    foreach name $measures {
        dict set dummy $name 1.0
    }
    foreach {name unit formula} $figures {
        if {[catch {evaluate $dummy 1.0 $formula} message]} {
            error "figure $name of $cell cannot be worked out: $message"
        }
    }
    dict set tables $cell $body
}

# Load the sizing table from the cell folder
proc sizing::load {cell} {
    variable root
    variable tables
    if {![regexp {^\w+$} $cell]} {
        error "cell name \"$cell\" is not a single word"
    }
    set path [file join $root cells $cell sizing.tcl]
    if {![file isfile $path]} {
        error "no sizing table at $path"
    }
    dict unset tables $cell
    if {[catch {uplevel #0 [list source $path]} message]} {
        error "cannot read $path: $message"
    }
    if {![dict exists $tables $cell]} {
        error "$path gives no sizing table for $cell"
    }
    return [dict get $tables $cell]
}

# Give one entry of a loaded table
proc sizing::entry {cell key} {
    variable tables
    if {![dict exists $tables $cell]} {
        error "no sizing table loaded for $cell"
    }
    return [dict get $tables $cell $key]
}

# Work out one formula with the measures as variables
proc sizing::evaluate {measured vdd formula} {
    dict with measured {}
    return [expr $formula]
}

# Write the cell netlist
proc sizing::write_netlist {cell build} {
    variable root
    set build [file normalize $build]
    if {[catch {exec [info nameofexecutable] [file join $root lib netlist.tcl] $cell $build 2>@1} message]} {
        error "netlist failed: $message"
    }
    puts $message
    set netlist [file join $build spice $cell.spice]
    if {![file isfile $netlist]} {
        error "no netlist at $netlist after lib/netlist.tcl"
    }
    return $netlist
}

# Give the bench deck of a cell
proc sizing::deck {cell} {
    variable root
    return [file join $root benches [string tolower $cell]_sizing.sp]
}

# Prepare one folder per run
proc sizing::prepare {folder deck cell corner process vdd temp netlist} {
    if {![file isfile $deck]} {
        error "no deck at $deck"
    }
    set init [ngspice::spiceinit]
    file delete -force $folder
    file mkdir $folder
    file copy $init [file join $folder .spiceinit]
    file copy $deck [file join $folder [file tail $deck]]
    set channel [open [file join $folder setup.sp] w]
    puts $channel "* $cell sizing setup for $corner, written by tools/sizing.tcl"
    puts $channel ".lib cornerMOSlv.lib mos_$process"
    puts $channel ".temp $temp"
    puts $channel ".param vdd=$vdd"
    puts $channel ".include $netlist"
    close $channel
}

# Read the measures from an ngspice log
proc sizing::parse {cell text} {
    set measures [entry $cell measures]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^(\\w+)\\s*=\\s*($number)((?:\\s+\\w+=\\s*$number)*)\\s*\$"
    set found [dict create]
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[regexp {^\s*\.meas\w*\s+\w+\s+(\w+)\s.*failed!\s*$} $line -> name]} {
            error "measure $name failed"
        }
        if {![regexp {^\w+\s*=} $line]} {
            continue
        }
        if {![regexp $pattern $line -> name value fields]} {
            error "cannot read log line $count \"[string trim $line]\""
        }

        # Refuse a MIN or MAX over an empty window, because ngspice gives 0 at time 0 for a window
        # outside the run and does not mark the measure failed
        if {[regexp "\\mat=\\s*($number)" $fields -> at] && $at == 0 && $value == 0} {
            error "measure $name has an empty window"
        }
        dict set found $name $value
    }
    foreach name $measures {
        if {![dict exists $found $name]} {
            error "measure $name is missing"
        }
    }
    return $found
}

# Work out the reported figures, delays in ps and levels in V
proc sizing::figures {cell measured vdd} {
    variable units
    set figures [dict create]
    foreach {name unit formula} [entry $cell figures] {
        set value [expr {[evaluate $measured $vdd $formula] * [dict get $units $unit]}]
        dict set figures $name [list $value $unit]
    }
    return $figures
}

# Print the figures of one corner
proc sizing::report {corner figures} {
    puts "corner $corner"
    dict for {name figure} $figures {
        lassign $figure value unit
        set digits [expr {$unit eq "ps" ? 1 : 3}]
        puts [format "  %-18s = %.*f %s" $name $digits $value $unit]
    }
}

# Check the logic levels, 10 % of the supply from each rail
proc sizing::check {cell corner measured vdd} {
    set failures {}
    foreach name [entry $cell low] {
        set level [dict get $measured $name]
        if {$level > 0.1 * $vdd} {
            lappend failures "$corner $name is [format %.3f $level] V"
        }
    }
    foreach name [entry $cell high] {
        set level [dict get $measured $name]
        if {$level < 0.9 * $vdd} {
            lappend failures "$corner $name is [format %.3f $level] V"
        }
    }

    # Check that the stack wins both keeper fights
    set half [expr {$vdd / 2.0}]
    lassign [entry $cell fight] low_name high_name
    set low [dict get $measured $low_name]
    set high [dict get $measured $high_name]
    if {$low > $half || $high < $half} {
        lappend failures "$corner keeper wins a fight (QN at $low V and $high V)"
    }
    return $failures
}

# Run the bench at one corner and give its measures
proc sizing::run_corner {cell build corner process vdd temp netlist} {
    set folder [file join $build sizing $cell $corner]
    set deck [deck $cell]
    prepare $folder $deck $cell $corner $process $vdd $temp $netlist
    puts "sizing: running $cell at $corner ($process, $vdd V, $temp C) in $folder"
    set log [file join $folder ngspice.log]
    try {
        return [parse $cell [ngspice::simulate $folder $deck]]
    } on error message {
        error "$message for $corner, see $log"
    }
}

proc sizing::main {arguments} {
    variable root
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tools/sizing.tcl CELL ?BUILD?"
    }
    lassign $arguments cell build
    if {$build eq ""} {
        set build [file join $root build]
    }
    set build [file normalize $build]

    # Check the table, the corners, the kit and the bench before the netlist
    load $cell
    set corners [corners]
    ngspice::spiceinit
    set deck [deck $cell]
    if {![file isfile $deck]} {
        error "no deck at $deck"
    }
    set netlist [write_netlist $cell $build]

    set failures {}
    foreach {corner process vdd temp} $corners {
        set measured [run_corner $cell $build $corner $process $vdd $temp $netlist]
        report $corner [figures $cell $measured $vdd]
        lappend failures {*}[check $cell $corner $measured $vdd]
    }
    if {[llength $failures] > 0} {
        error "checks failed: [join $failures {, }]"
    }
    puts "sizing: $cell at [expr {[llength $corners] / 4}] corners, all checks passed"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
