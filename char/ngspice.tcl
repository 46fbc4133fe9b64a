# ngspice decks and results

namespace eval ngspice {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable marker "char run complete"
}

# Read a whole file
proc ngspice::slurp {path {what file}} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read a SPICE number with its scale
proc ngspice::spice_number {text} {
    variable number
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase "^($number)(meg|\[tgkmunpf\])?\$" $text -> value scale]} {
        error "\"$text\" is not a SPICE number"
    }
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return [expr {double($value)}]
}

# Read the figures that a bench prints as "name = number", each named one exactly once
proc ngspice::printed {text names} {
    variable number
    set found {}
    set count 0
    foreach line [split $text \n] {
        incr count
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "gives $name twice, on lines [dict get $found $name line] and $count"
        }
        if {![regexp "^$number\$" $value]} {
            error "line $count gives $name as \"$value\", which is not a number"
        }
        dict set found $name [dict create value $value line $count]
    }
    set values {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "has no $name"
        }
        dict set values $name [dict get $found $name value]
    }
    return $values
}

# Read the corners of a signoff limits file
proc ngspice::corners {path} {
    if {![file isfile $path]} {
        error "ngspice: no limits file at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set corners [dict create]
    set current ""
    set count 0
    foreach line [split $text \n] {
        incr count
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table] || [regexp {^\[(\w+)\]$} $line -> table]} {
            set current [expr {$table eq "corner" ? [incr index] : ""}]
            if {$current ne ""} {
                dict set corners $current [dict create]
            }
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "ngspice: cannot read line $count of $path: \"$line\""
        }
        if {$current ne ""} {
            dict set corners $current $key [string trim $value \"]
        }
    }

    # Key the corners by name, each with its model section
    set named [dict create]
    dict for {index corner} $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "ngspice: a corner of $path has no $key"
            }
        }
        dict with corner {}
        if {$process ni {tt ss ff sf fs}} {
            error "ngspice: corner $name has an unknown process '$process'"
        }
        if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
            error "ngspice: corner $name has a supply or temperature that is not a number"
        }
        dict set named $name [dict create process $process vdd $vdd temp $temp section mos_$process]
    }
    if {[dict size $named] == 0} {
        error "ngspice: no corner in $path"
    }
    return $named
}

# Split a command line into names and the values of -corner options
proc ngspice::arguments {words} {
    set names {}
    set corners {}
    foreach {word} $words {
        if {[info exists next]} {
            lappend corners $word
            unset next
        } elseif {$word eq "-corner"} {
            set next 1
        } else {
            lappend names $word
        }
    }
    if {[info exists next]} {
        error "ngspice: -corner needs a name"
    }
    return [list $names $corners]
}

# Find the kit's ngspice setup
proc ngspice::spiceinit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "ngspice: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $path]} {
        error "ngspice: no kit setup at $path"
    }
    return $path
}

# Run ngspice in a prepared folder and give its log
proc ngspice::simulate {folder deck} {
    global env

    # Force PDK, because the kit's .spiceinit builds its model paths from it and the shell may name another kit
    set env(PDK) ihp-sg13g2

    set here [pwd]
    cd $folder
    try {
        exec ngspice -b [file tail $deck] >& ngspice.log
    } trap CHILDSTATUS {- options} {
        error "ngspice exited with status [lindex [dict get $options -errorcode] 2]"
    } on error message {
        error "ngspice failed: $message"
    } finally {
        cd $here
    }
    set channel [open [file join $folder ngspice.log]]
    set text [read $channel]
    close $channel
    return $text
}

# Read the port order of a subcircuit
proc ngspice::ports {netlist cell} {
    if {![file isfile $netlist]} {
        error "ngspice: no netlist at $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "ngspice: no subcircuit $cell in $netlist"
}

# Write the lines common to every deck
proc ngspice::header {title corner netlist cell} {
    dict with corner {}
    set ports [ports $netlist $cell]

    # Take the models and temperature from a header file where the corner names one, as signoff's does
    if {[info exists header]} {
        set models [list ".include [file normalize $header]"]
    } else {
        set models [list ".lib cornerMOSlv.lib $section" ".temp $temp"]
    }
    set lines [list "* $title" \
        {*}$models \
        ".param vdd=$vdd" \
        ".option method=gear reltol=1e-3" \
        ".include [file normalize $netlist]" \
        "xdut [string tolower $ports] $cell" \
        "vvdd vdd 0 $vdd" \
        "vvss vss 0 0"]
    return [join $lines \n]
}

# Prepare a run folder with its deck
proc ngspice::prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    file copy [spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# Read the results of a run
proc ngspice::parse {text expected {optional {}}} {
    variable number
    variable marker

    set found [dict create]
    set failed [list]
    set complete 0
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[string trim $line] eq $marker} {
            set complete 1
            continue
        }
        if {[regexp {^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!?\s*$} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp {^\s*Error: measure\s+(\w+)} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice: error at line $count: [string trim $line]"
        }
        if {![regexp {^(\w+)\s+=\s} $line]} {
            continue
        }
        if {![regexp "^(\\w+)\\s+=\\s+($number)(\\s.*)?\$" $line -> name value]} {
            error "ngspice: cannot read line $count: \"[string trim $line]\""
        }
        dict set found [string tolower $name] $value
    }
    if {!$complete} {
        error "ngspice: the output ends before \"$marker\", so the run was cut short"
    }
    foreach name $expected {
        set name [string tolower $name]
        if {[dict exists $found $name]} {
            continue
        }
        if {$name in [string tolower $optional]} {
            continue
        }
        if {$name in $failed} {
            error "ngspice: measure $name failed"
        }
        error "ngspice: no result for measure $name"
    }
    return $found
}

# Read the corner, files and folder that signoff gives a command bench, refusing any that is missing
proc ngspice::command_setup {cell ports names} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set, so there is no corner to run"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD \"$vdd\" is not a supply"
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    if {![file isfile $header]} {
        error "no header at $header"
    }
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set order [ports $netlist $cell]
    foreach port $ports {
        if {$port ni $order} {
            error "$cell in $netlist has no port $port"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "no ngspice on the PATH"
    }
    spiceinit
    set directory [file normalize $env(SIGNOFF_DIR)]
    file mkdir $directory
    set setup [dict create corner $env(SIGNOFF_CORNER) vdd $vdd header $header netlist $netlist \
        order $order directory $directory]
    if {"SIGNOFF_TEMP" in $names} {
        dict set setup temp $env(SIGNOFF_TEMP)
    }
    return $setup
}
