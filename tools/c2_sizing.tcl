# C2 sizing runs

namespace eval c2_sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Corners of signoff/ihp_async.limits.toml
    variable corners {
        typ_1p20V_25C   tt 1.20 25
        slow_1p08V_125C ss 1.08 125
    }

    variable measures {
        tp_rise_a tp_rise_b tp_fall_a tp_fall_b
        qn_fall_a qn_fall_b qn_rise_a qn_rise_b q_rise q_fall
        q_hold_low_a q_hold_low_b q_hold_high_a q_hold_high_b
        q_reset_start t_reset_inputs t_reset_hold q_after_reset q_reset_low
        vtrip_rise vtrip_fall qn_fight_low qn_fight_high
    }
}
source [file join $c2_sizing::root char ngspice.tcl]

# Write the C2 netlist
proc c2_sizing::write_netlist {build} {
    variable root
    set build [file normalize $build]
    if {[catch {exec [info nameofexecutable] [file join $root lib netlist.tcl] C2 $build 2>@1} message]} {
        error "netlist failed: $message"
    }
    puts $message
    set netlist [file join $build spice C2.spice]
    if {![file isfile $netlist]} {
        error "no netlist at $netlist after lib/netlist.tcl"
    }
    return $netlist
}

# Prepare one folder per run
proc c2_sizing::prepare {folder deck corner process vdd temp netlist} {
    if {![file isfile $deck]} {
        error "no deck at $deck"
    }
    set init [ngspice::spiceinit]
    file delete -force $folder
    file mkdir $folder
    file copy $init [file join $folder .spiceinit]
    file copy $deck [file join $folder [file tail $deck]]
    set channel [open [file join $folder setup.sp] w]
    puts $channel "* C2 sizing setup for $corner, written by tools/c2_sizing.tcl"
    puts $channel ".lib cornerMOSlv.lib mos_$process"
    puts $channel ".temp $temp"
    puts $channel ".param vdd=$vdd"
    puts $channel ".include $netlist"
    close $channel
}

# Read the measures from an ngspice log
proc c2_sizing::parse {text} {
    variable measures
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

# Pick the reported figures, delays in ps and levels in V
proc c2_sizing::figures {measured vdd} {
    dict with measured {}
    set ps 1e12
    return [dict create \
        tp_rise       [list [expr {max($tp_rise_a, $tp_rise_b) * $ps}] ps] \
        tp_fall       [list [expr {max($tp_fall_a, $tp_fall_b) * $ps}] ps] \
        qn_rise       [list [expr {max($qn_rise_a, $qn_rise_b) * $ps}] ps] \
        qn_fall       [list [expr {max($qn_fall_a, $qn_fall_b) * $ps}] ps] \
        q_rise        [list [expr {$q_rise * $ps}] ps] \
        q_fall        [list [expr {$q_fall * $ps}] ps] \
        t_reset       [list [expr {max($t_reset_inputs, $t_reset_hold) * $ps}] ps] \
        vtrip_rise    [list $vtrip_rise V] \
        vtrip_fall    [list $vtrip_fall V] \
        margin_rise   [list [expr {$vdd - $vtrip_rise}] V] \
        margin_fall   [list $vtrip_fall V] \
        qn_fight_low  [list $qn_fight_low V] \
        qn_fight_high [list $qn_fight_high V]]
}

# Print the figures of one corner
proc c2_sizing::report {corner figures} {
    puts "corner $corner"
    dict for {name figure} $figures {
        lassign $figure value unit
        set digits [expr {$unit eq "ps" ? 1 : 3}]
        puts [format "  %-18s = %.*f %s" $name $digits $value $unit]
    }
}

# Check the logic levels, 10 % of the supply from each rail
proc c2_sizing::check {corner measured vdd} {
    set failures {}
    foreach name {q_hold_low_a q_hold_low_b q_reset_start q_after_reset q_reset_low} {
        set level [dict get $measured $name]
        if {$level > 0.1 * $vdd} {
            lappend failures "$corner $name is [format %.3f $level] V"
        }
    }
    foreach name {q_hold_high_a q_hold_high_b} {
        set level [dict get $measured $name]
        if {$level < 0.9 * $vdd} {
            lappend failures "$corner $name is [format %.3f $level] V"
        }
    }

    # Check that the stack wins both keeper fights
    set half [expr {$vdd / 2.0}]
    set low [dict get $measured qn_fight_low]
    set high [dict get $measured qn_fight_high]
    if {$low > $half || $high < $half} {
        lappend failures "$corner keeper wins a fight (QN at $low V and $high V)"
    }
    return $failures
}

# Run the bench at one corner and give its measures
proc c2_sizing::run_corner {build corner process vdd temp netlist} {
    variable root
    set folder [file join $build sizing $corner]
    set deck [file join $root benches c2_sizing.sp]
    prepare $folder $deck $corner $process $vdd $temp $netlist
    puts "c2_sizing: running $corner ($process, $vdd V, $temp C) in $folder"
    set log [file join $folder ngspice.log]
    try {
        return [parse [ngspice::simulate $folder $deck]]
    } on error message {
        error "$message for $corner, see $log"
    }
}

proc c2_sizing::main {arguments} {
    variable root
    variable corners
    set build [file normalize [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : [file join $root build]}]]

    # Check the kit and the bench before the netlist
    ngspice::spiceinit
    set deck [file join $root benches c2_sizing.sp]
    if {![file isfile $deck]} {
        error "no deck at $deck"
    }
    set netlist [write_netlist $build]

    set failures {}
    foreach {corner process vdd temp} $corners {
        set measured [run_corner $build $corner $process $vdd $temp $netlist]
        report $corner [figures $measured $vdd]
        lappend failures {*}[check $corner $measured $vdd]
    }
    if {[llength $failures] > 0} {
        error "checks failed: [join $failures {, }]"
    }
    puts "c2_sizing: [expr {[llength $corners] / 4}] corners run, all checks passed"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {c2_sizing::main $argv} message]} {
        puts stderr "c2_sizing: $message"
        exit 1
    }
}
