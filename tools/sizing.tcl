# Cell sizing runs

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable units {ps 1e12 V 1 fJ 1e15 % 100}
    variable digits {ps 1 V 3 fJ 2 % 2}
    variable keys {measures figures low high reference sweep}
    variable sweep_keys {groups worst energy margins inputs bounds}

    # Widths allowed by the lower-row bands of the slice template
    variable bands {sg13_lv_nmos 0.70 sg13_lv_pmos 1.00}
    variable least 0.15

    variable tables [dict create]
    variable results [dict create]
}
source [file join $sizing::root char ngspice.tcl]
source [file join $sizing::root char pool.tcl]

# Give the corners of the locked limits as name, process, supply and temperature
proc sizing::corners {} {
    variable root
    set result {}
    dict for {name corner} [ngspice::corners [file join $root signoff ihp_async.limits.toml]] {
        lappend result $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }
    return $result
}

# Give the one corner of a process
proc sizing::corner_of {corners process} {
    set found {}
    foreach {name corner_process vdd temp} $corners {
        if {$corner_process eq $process} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        error "the limits give [llength $found] corners of process $process, the sweep needs exactly one"
    }
    return [lindex $found 0]
}

# Check that a table holds exactly the keys it may hold
proc sizing::check_keys {what value allowed} {
    if {[catch {dict size $value}]} {
        error "$what is not a list of keys and values"
    }
    foreach key [dict keys $value] {
        if {$key ni $allowed} {
            error "$what has an unknown key $key"
        }
    }
    foreach key $allowed {
        if {![dict exists $value $key]} {
            error "$what has no $key"
        }
    }
}

# Record the sizing table of a cell
proc sizing::table {cell body} {
    variable units
    variable keys
    variable tables
    check_keys "sizing table of $cell" $body $keys
    dict with body {}

    # Check the figures and the checked levels against the measures
    if {[llength $figures] % 3 != 0} {
        error "figures of $cell are not triples of name, unit and formula"
    }
    set names {}
    foreach {name unit formula} $figures {
        if {![dict exists $units $unit]} {
            error "figure $name of $cell has an unknown unit $unit"
        }
        lappend names $name
    }
    foreach name [concat $low $high] {
        if {$name ni $measures} {
            error "sizing table of $cell checks $name, which is not a measure"
        }
    }
    if {[llength $reference] % 2 != 0} {
        error "reference of $cell is not pairs of a figure and its reference figure"
    }
    foreach name $reference {
        if {$name ni $names} {
            error "reference of $cell names $name, which is not a figure"
        }
    }
    check_sweep $cell $sweep $names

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

# Check the sweep entry of a table
proc sizing::check_sweep {cell sweep figures} {
    variable sweep_keys
    variable least
    check_keys "sweep of $cell" $sweep $sweep_keys
    dict with sweep {}

    # Groups of devices, each device in one group
    if {[llength $groups] == 0 || [llength $groups] % 3 != 0} {
        error "groups of $cell are not triples of name, devices and widths"
    }
    set seen {}
    foreach {group devices widths} $groups {
        if {[llength $devices] == 0 || [llength $widths] == 0} {
            error "group $group of $cell needs devices and widths"
        }
        foreach device $devices {
            if {[string tolower $device] in $seen} {
                error "device $device of $cell is in more than one group"
            }
            lappend seen [string tolower $device]
        }
        foreach width $widths {
            if {![regexp {^[0-9]+(\.[0-9]{1,3})?$} $width]} {
                error "group $group of $cell has a width \"$width\" that is not a plain number in um"
            }
            if {$width < $least - 1e-9} {
                error "group $group of $cell has a width of $width um, below the least width of $least um"
            }
        }
    }

    # Figures that the table is built from
    foreach name [concat $worst $energy $margins] {
        if {$name ni $figures} {
            error "sweep of $cell names $name, which is not a figure"
        }
    }
    if {[llength $worst] != 1 || [llength $energy] != 1} {
        error "sweep of $cell must name one worst edge and one energy"
    }
    if {[catch {dict size $bounds}]} {
        error "bounds of $cell are not pairs of an input and its largest gate width"
    }
    dict for {input bound} $bounds {
        if {$input ni $inputs} {
            error "bounds of $cell name $input, which is not a listed input"
        }
        if {![regexp {^[0-9]+(\.[0-9]{1,3})?$} $bound] || $bound <= 0} {
            error "bound of $cell on $input is not a plain width above zero in um"
        }
    }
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
proc sizing::entry {cell key args} {
    variable tables
    if {![dict exists $tables $cell]} {
        error "no sizing table loaded for $cell"
    }
    return [dict get $tables $cell $key {*}$args]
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

# Give the device lines of a cell in a netlist, keyed by their lower-case names
proc sizing::device_lines {text cell} {
    set lines [split $text \n]
    set found [dict create]
    set inside 0
    set seen 0
    foreach line $lines index [lsearch -all $lines *] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set seen 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [string match x* $first]} {
            if {[dict exists $found $first]} {
                error "device [string range [lindex $words 0] 1 end] appears twice in the $cell netlist"
            }
            dict set found $first [list $index $words]
        }
    }
    if {!$seen} {
        error "no subcircuit $cell in the netlist"
    }
    return $found
}

# Set the widths of named devices in netlist text, given as a dict of device and width in um
proc sizing::substitute {text cell widths} {
    variable bands
    variable least
    set devices [device_lines $text $cell]
    set lines [split $text \n]
    dict for {device width} $widths {
        set key x[string tolower $device]
        if {![dict exists $devices $key]} {
            error "device $device is not in the $cell netlist"
        }
        lassign [dict get $devices $key] index words
        set model [lindex $words 5]
        if {![dict exists $bands $model]} {
            error "device $device of $cell has a model $model outside the sweep bands"
        }
        set band [dict get $bands $model]
        if {![string is double -strict $width] || $width < $least - 1e-9 || $width > $band + 1e-9} {
            error "width $width um of $device is outside $least to $band um for $model"
        }
        set line [lindex $lines $index]
        if {[regsub -all {(\s)w=\S+} $line "\\1w=[format %.3f $width]u" line] != 1} {
            error "device $device of $cell has no single w= setting"
        }
        lset lines $index $line
    }
    return [join $lines \n]
}

# Sum the gate widths on each input in um
proc sizing::gate_widths {text cell inputs} {
    set number {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set sums [dict create]
    foreach input $inputs {
        dict set sums $input 0.0
    }
    dict for {key entry} [device_lines $text $cell] {
        set words [lindex $entry 1]
        set gate [lindex $words 2]
        if {$gate ni $inputs} {
            continue
        }
        set width ""
        foreach word [lrange $words 6 end] {
            regexp "^w=($number)u\$" $word -> width
        }
        if {$width eq ""} {
            error "cannot read the width of [lindex $words 0] in the $cell netlist"
        }
        dict set sums $gate [expr {[dict get $sums $gate] + $width}]
    }
    dict for {input sum} $sums {
        if {$sum == 0} {
            error "input $input drives no gate in the $cell netlist"
        }
    }
    return $sums
}

# Tell whether the gate width on every bounded input is at most its bound
proc sizing::inside {gates bounds} {
    dict for {input largest} $bounds {
        if {[dict get $gates $input] > $largest + 1e-9} {
            return 0
        }
    }
    return 1
}

# List the sweep points, each a dict of group and width, the last group turning fastest
proc sizing::points {groups} {
    set points [list [dict create]]
    foreach {group devices widths} $groups {
        set next {}
        foreach point $points {
            foreach width $widths {
                lappend next [dict merge $point [dict create $group $width]]
            }
        }
        set points $next
    }
    return $points
}

# Give the device widths of one point
proc sizing::point_widths {groups point} {
    set widths [dict create]
    foreach {group devices list} $groups {
        foreach device $devices {
            dict set widths $device [dict get $point $group]
        }
    }
    return $widths
}

# Give the bench deck of a cell
proc sizing::deck {cell} {
    variable root
    return [file join $root benches [string tolower $cell]_sizing.sp]
}

# Write the setup lines of one corner
proc sizing::setup {cell corner process vdd temp netlist} {
    return [join [list \
        "* $cell sizing setup for $corner, written by tools/sizing.tcl" \
        ".lib cornerMOSlv.lib mos_$process" \
        ".temp $temp" \
        ".param vdd=$vdd" \
        ".include $netlist"] \n]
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
    puts $channel [setup $cell $corner $process $vdd $temp $netlist]
    close $channel
}

# Put the setup in place of the bench's include line, so a sweep deck stands alone
proc sizing::compose {bench setup} {
    set lines [split $bench \n]
    set found [lsearch -all -regexp $lines {^\s*\.include\s+setup\.sp\s*$}]
    if {[llength $found] != 1} {
        error "the bench has [llength $found] lines \".include setup.sp\", it needs exactly one"
    }
    return [join [lreplace $lines $found $found $setup] \n]
}

# Read a SPICE time such as 17.9n or 17.9ns in seconds
proc sizing::seconds {text} {
    if {[string match {[-+]*} $text] || [catch {ngspice::spice_number [regsub -nocase {s$} $text ""]} value]} {
        error "\"$text\" is not a time"
    }
    return $value
}

# Give the stop time of a bench and the times named by each of its measures
proc sizing::deck_times {text} {
    regsub -all {\n\+} $text " " text
    set stop ""
    set times [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".tran"} {
            if {[llength $words] < 3} {
                error "the .tran line of the bench has no stop time"
            }
            set stop [seconds [lindex $words 2]]
        }
        if {[lindex $words 0] ni {.meas .measure}} {
            continue
        }
        set name [lindex $words 2]
        dict set times $name {}
        foreach {- key value} [regexp -all -inline {\m(from|to|at|td)=(\S+)} [join $words]] {
            if {[catch {seconds $value} time]} {
                error "measure $name gives $key=$value, which is not a plain time"
            }
            dict lappend times $name $key $time
        }
    }
    if {$stop eq ""} {
        error "the bench has no .tran line"
    }
    return [list $stop $times]
}

# Check that every measure of a bench lies inside its run
proc sizing::check_deck {path} {
    if {![file isfile $path]} {
        error "no deck at $path"
    }
    lassign [deck_times [ngspice::slurp $path deck]] stop times
    dict for {name pairs} $times {
        foreach {key time} $pairs {
            if {$time > $stop * (1 + 1e-9)} {
                error "measure $name of [file tail $path] gives $key at [format %.6g $time] s, after the run stops at [format %.6g $stop] s"
            }
        }
    }
    return $times
}

# Read the measures from an ngspice log
proc sizing::parse {cell text} {
    set measures [entry $cell measures]

    # ngspice cuts an INTEG window at the end of the run without a word, so compare each end
    lassign [deck_times [ngspice::slurp [deck $cell] deck]] stop times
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
        if {[regexp "\\mto=\\s*($number)" $fields -> to] && [dict exists $times [string tolower $name]]} {
            set wanted [dict get $times [string tolower $name]]
            if {[dict exists $wanted to] && abs($to - [dict get $wanted to]) > 1e-6 * [dict get $wanted to]} {
                error "measure $name ends at [format %.4g $to] s, where its window ends at [format %.4g [dict get $wanted to]] s"
            }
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

# Work out the reported figures, each as value and unit
proc sizing::figures {cell measured vdd} {
    variable units
    set figures [dict create]
    foreach {name unit formula} [entry $cell figures] {
        set value [expr {[evaluate $measured $vdd $formula] * [dict get $units $unit]}]
        dict set figures $name [list $value $unit]
    }
    return $figures
}

# Format one figure at the resolution of its unit
proc sizing::show {figure} {
    variable digits
    lassign $figure value unit
    return [format "%.*f %s" [dict get $digits $unit] $value $unit]
}

# Print the figures of one corner, each reference figure beside its own
proc sizing::report {cell corner figures} {
    set reference [entry $cell reference]
    set shown [dict values $reference]
    puts "corner $corner"
    dict for {name figure} $figures {
        if {$name in $shown} {
            continue
        }
        set line [format "  %-18s = %s" $name [show $figure]]
        if {[dict exists $reference $name]} {
            set line [format "%-40s kit gates %s" $line [show [dict get $figures [dict get $reference $name]]]]
        }
        puts $line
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

# Rank the points that passed and meet the bounds: least worst edge, then least energy, each at
# its printed resolution, so points that print alike tie and share a rank
proc sizing::rank {rows} {
    set eligible {}
    foreach row $rows {
        if {[dict get $row status] eq "ok" && [dict get $row inside]} {
            lappend eligible [list [dict get $row name] \
                [format %.1f [dict get $row worst]] [format %.2f [dict get $row energy]]]
        }
    }
    set eligible [lsort -real -index 2 $eligible]
    set eligible [lsort -real -index 1 $eligible]
    set ranks [dict create]
    set rank 0
    set count 0
    set last {}
    foreach entry $eligible {
        incr count
        if {[lrange $entry 1 2] ne $last} {
            set rank $count
            set last [lrange $entry 1 2]
        }
        dict set ranks [lindex $entry 0] $rank
    }
    return $ranks
}

# Keep the measures of one finished sweep run
proc sizing::store {cell point corner text} {
    variable results
    if {[catch {parse $cell $text} measured]} {
        dict set results $point $corner [list failed $measured]
    } else {
        dict set results $point $corner [list ok $measured]
    }
}

# Run every point of the sweep at every corner through the worker pool
proc sizing::sweep {cell build netlist corners workers} {
    variable results
    set sweep [entry $cell sweep]
    set groups [dict get $sweep groups]
    set inputs [dict get $sweep inputs]
    set typical [corner_of $corners tt]
    set slow [corner_of $corners ss]
    set bench [ngspice::slurp [deck $cell] deck]
    set base [ngspice::slurp $netlist netlist]
    set root [file join $build sizing $cell sweep]
    file delete -force $root
    file mkdir $root

    # Write every point's netlist first, so a bad width stops the sweep before any run
    set points [points $groups]
    set digits [string length [llength $points]]
    set names {}
    set gates [dict create]
    foreach point $points {
        set name p[format %0*d $digits [expr {[llength $names] + 1}]]
        lappend names $name
        set text [substitute $base $cell [point_widths $groups $point]]
        dict set gates $name [gate_widths $text $cell $inputs]
        set path [file join $root $name.spice]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    set results [dict create]
    set pool::workers $workers
    puts "sizing: sweeping $cell over [llength $points] points at [expr {[llength $corners] / 4}] corners with $workers workers in $root"
    foreach name $names {
        foreach {corner process vdd temp} $corners {
            set setup [setup $cell $corner $process $vdd $temp [file join $root $name.spice]]
            pool::submit [file join $root $name $corner] [compose $bench $setup] \
                [list sizing::store $cell $name $corner]
        }
    }
    set pool_errors {}
    if {[catch {pool::wait} message]} {
        set pool_errors [split $message \n]
    }

    # Gather each point, a run that gave no result taking the pool's message
    set rows {}
    set failed_runs 0
    foreach name $names point $points {
        set row [dict create name $name point $point gates [dict get $gates $name] \
            inside [inside [dict get $gates $name] [dict get $sweep bounds]] status ok reasons {}]
        foreach {corner process vdd temp} $corners {
            if {![dict exists $results $name $corner]} {
                set folder [file join $root $name $corner]
                set reason "no result"
                foreach line $pool_errors {
                    if {[string first "$folder: " $line] == 0} {
                        set reason [string range $line [string length "$folder: "] end]
                    }
                }
                dict set results $name $corner [list failed $reason]
            }
            lassign [dict get $results $name $corner] status measured
            if {$status ne "ok"} {
                incr failed_runs
                dict set row status failed
                dict lappend row reasons "$corner: $measured"
                continue
            }
            set failures [check $cell $corner $measured $vdd]
            if {[llength $failures] > 0} {
                dict set row status failed
                dict lappend row reasons {*}$failures
            }
            dict set row figures $corner [figures $cell $measured $vdd]
        }
        if {[dict get $row status] eq "ok"} {
            dict set row worst [lindex [dict get $row figures $slow [dict get $sweep worst]] 0]
            dict set row energy [lindex [dict get $row figures $typical [dict get $sweep energy]] 0]
        }
        lappend rows $row
    }
    return [list $rows $failed_runs]
}

# Print rows of text cells as columns, the first and last to the left and the rest to the right
proc sizing::columns {lines} {
    set widths {}
    foreach line $lines {
        foreach cell $line index [lsearch -all $line *] {
            if {$index >= [llength $widths]} {
                lappend widths 0
            }
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
        }
    }
    foreach line $lines {
        set text {}
        set last [expr {[llength $line] - 1}]
        foreach cell $line index [lsearch -all $line *] {
            set width [lindex $widths $index]
            if {$index == 0 || $index == $last} {
                lappend text [format %-*s $width $cell]
            } else {
                lappend text [format %*s $width $cell]
            }
        }
        puts [string trimright [join $text "  "]]
    }
}

# Give one figure of a row at one corner, or a dash when the run gave none
proc sizing::cell_text {row corner name digits} {
    if {![dict exists $row figures $corner $name]} {
        return -
    }
    return [format %.*f $digits [lindex [dict get $row figures $corner $name] 0]]
}

# Give the least and greatest value of each named figure over all runs, by corner
proc sizing::spread {rows names} {
    set spread [dict create]
    foreach row $rows {
        if {![dict exists $row figures]} {
            continue
        }
        dict for {corner figures} [dict get $row figures] {
            foreach name $names {
                set value [lindex [dict get $figures $name] 0]
                if {[dict exists $spread $corner $name]} {
                    lassign [dict get $spread $corner $name] low high
                    dict set spread $corner $name [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
                } else {
                    dict set spread $corner $name [list $value $value]
                }
            }
        }
    }
    return $spread
}

# Print the sweep table and give the best points
proc sizing::print_sweep {cell rows corners} {
    set sweep [entry $cell sweep]
    set groups [dict get $sweep groups]
    set inputs [dict get $sweep inputs]
    set worst [dict get $sweep worst]
    set energy [dict get $sweep energy]
    set margins [dict get $sweep margins]
    set reference [entry $cell reference]
    set typical [corner_of $corners tt]
    set slow [corner_of $corners ss]
    set ranks [rank $rows]

    # Header
    set heading [list point]
    foreach {group devices widths} $groups {
        lappend heading $group
    }
    set labels {}
    foreach {corner process vdd temp} $corners {
        lappend heading "$worst $process"
        lappend labels "$process is $corner"
    }
    lappend heading "$energy tt"
    foreach margin $margins {
        lappend heading "$margin ss"
    }
    foreach input $inputs {
        lappend heading "gate $input"
    }
    lappend heading result
    set bounds [dict get $sweep bounds]
    puts "sizing: $cell sweep, [join $labels {, }]"
    puts "sizing: widths in um, delays in ps, energy in fJ, margins in % of the supply"
    if {[dict size $bounds] > 0} {
        set text {}
        dict for {input largest} $bounds {
            lappend text "$input at most $largest um"
        }
        puts "sizing: gate width bounds [join $text {, }]"
    } else {
        puts "sizing: no gate width bounds"
    }

    # One line a point
    set lines [list $heading]
    set best {}
    foreach row $rows {
        set name [dict get $row name]
        set line [list $name]
        foreach {group devices widths} $groups {
            lappend line [format %.2f [dict get $row point $group]]
        }
        foreach {corner process vdd temp} $corners {
            lappend line [cell_text $row $corner $worst 1]
        }
        lappend line [cell_text $row $typical $energy 2]
        foreach margin $margins {
            lappend line [cell_text $row $slow $margin 3]
        }
        foreach input $inputs {
            lappend line [format %.2f [dict get $row gates $input]]
        }
        if {[dict get $row status] ne "ok"} {
            lappend line "failed: [join [dict get $row reasons] {; }]"
        } elseif {![dict get $row inside]} {
            lappend line "outside bounds"
        } elseif {[dict get $ranks $name] == 1} {
            lappend line best
            lappend best $row
        } else {
            lappend line "rank [dict get $ranks $name]"
        }
        lappend lines $line
    }

    # Reference from the first point with runs at every corner, and its spread over all runs
    if {[dict exists $reference $worst] && [dict exists $reference $energy]} {
        set names [list [dict get $reference $worst] [dict get $reference $energy]]
        set first {}
        foreach row $rows {
            if {[dict exists $row figures] && [dict size [dict get $row figures]] == [llength $corners] / 4} {
                set first $row
                break
            }
        }
        set spread [spread $rows $names]
        if {$first ne ""} {
            set line [list ref]
            foreach {group devices widths} $groups {
                lappend line {}
            }
            set notes {}
            foreach {corner process vdd temp} $corners {
                lappend line [cell_text $first $corner [lindex $names 0] 1]
                lassign [dict get $spread $corner [lindex $names 0]] low high
                lappend notes "[lindex $names 0] at $corner [format %.1f $low] to [format %.1f $high] ps"
            }
            lappend line [cell_text $first $typical [lindex $names 1] 2]
            lassign [dict get $spread $typical [lindex $names 1]] low high
            lappend notes "[lindex $names 1] at $typical [format %.2f $low] to [format %.2f $high] fJ"
            foreach item [concat $margins $inputs] {
                lappend line {}
            }
            lappend line "kit gates, from [dict get $first name]"
            lappend lines $line
        }
    }
    columns $lines
    if {[info exists notes]} {
        puts "sizing: the kit-gate reference runs beside every point, and over all runs gave [join $notes {, }]"
    }
    return $best
}

# Run the bench on the netlist as written
proc sizing::single {cell build corners} {
    set netlist [write_netlist $cell $build]
    set sweep [entry $cell sweep]
    set gates [gate_widths [ngspice::slurp $netlist netlist] $cell [dict get $sweep inputs]]
    set failures {}
    foreach {corner process vdd temp} $corners {
        set measured [run_corner $cell $build $corner $process $vdd $temp $netlist]
        report $cell $corner [figures $cell $measured $vdd]
        lappend failures {*}[check $cell $corner $measured $vdd]
    }
    set line {}
    dict for {input width} $gates {
        lappend line "$input [format %.2f $width] um"
    }
    puts "gate width on [join $line {, }]"
    if {[llength $failures] > 0} {
        error "checks failed: [join $failures {, }]"
    }
    puts "sizing: $cell at [expr {[llength $corners] / 4}] corners, all checks passed"
}

proc sizing::main {arguments} {
    variable root
    set usage "usage: tools/sizing.tcl CELL ?BUILD? ?-sweep? ?-workers N?"
    set words {}
    set mode single
    set workers ""
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        switch -- $word {
            -sweep {
                set mode sweep
            }
            -workers {
                incr index
                set workers [lindex $arguments $index]
                if {![string is integer -strict $workers] || $workers < 1} {
                    error "-workers needs a whole number above zero\n$usage"
                }
            }
            default {
                if {[string index $word 0] eq "-"} {
                    error "unknown option $word\n$usage"
                }
                lappend words $word
            }
        }
    }
    if {[llength $words] < 1 || [llength $words] > 2} {
        error $usage
    }
    lassign $words cell build
    if {$build eq ""} {
        set build [file join $root build]
    }
    set build [file normalize $build]

    # Check the table, the corners, the kit and the bench before the netlist
    load $cell
    set corners [corners]
    ngspice::spiceinit
    check_deck [deck $cell]
    if {$mode eq "single"} {
        single $cell $build $corners
        return
    }

    if {$workers eq ""} {
        set workers [pool::count]
    }
    set netlist [write_netlist $cell $build]
    lassign [sweep $cell $build $netlist $corners $workers] rows failed_runs
    set best [print_sweep $cell $rows $corners]
    foreach row $best {
        set widths {}
        dict for {group width} [dict get $row point] {
            lappend widths "$group $width"
        }
        puts "sizing: best $cell point [dict get $row name] ([join $widths {, }] um)"
    }
    if {[llength $best] == 0} {
        error "no point of $cell passed its checks within the bounds"
    }
    if {$failed_runs > 0} {
        error "$failed_runs runs failed, so the best point is chosen among the points that ran"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
