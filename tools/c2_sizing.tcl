# C2 sizing runs

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build]}]]

# Corners of signoff/ihp_async.limits.toml
set corners {
    typ_1p20V_25C   tt 1.20 25
    slow_1p08V_125C ss 1.08 125
}

set measures {
    tp_rise_a tp_rise_b tp_fall_a tp_fall_b
    qn_fall_a qn_fall_b qn_rise_a qn_rise_b q_rise q_fall
    q_hold_low_a q_hold_low_b q_hold_high_a q_hold_high_b
    q_reset_start t_reset_inputs t_reset_hold q_after_reset q_reset_low
    vtrip_rise vtrip_fall qn_fight_low qn_fight_high
}

proc fail {message} {
    puts stderr "c2_sizing: $message"
    exit 1
}

proc show {name value unit} {
    puts [format "  %-18s = %s %s" $name $value $unit]
}

proc ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# Find the kit
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file isfile $spiceinit]} {
    fail "no ngspice setup at $spiceinit"
}

# Force PDK, because the kit's .spiceinit builds its model paths from it and the shell may name another kit
set env(PDK) ihp-sg13g2

# Write the C2 netlist
if {[catch {exec [info nameofexecutable] [file join $root lib netlist.tcl] C2 $build 2>@1} message]} {
    fail "netlist failed: $message"
}
puts $message
set netlist [file join $build spice C2.spice]

set failures {}
foreach {corner process vdd temp} $corners {
    # Prepare one folder per run
    set folder [file join $build sizing $corner]
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit [file join $folder .spiceinit]
    file copy [file join $root benches c2_sizing.sp] [file join $folder c2_sizing.sp]
    set channel [open [file join $folder setup.sp] w]
    puts $channel "* C2 sizing setup for $corner, written by tools/c2_sizing.tcl"
    puts $channel ".lib cornerMOSlv.lib mos_$process"
    puts $channel ".temp $temp"
    puts $channel ".param vdd=$vdd"
    puts $channel ".include $netlist"
    close $channel

    # Run ngspice in its folder
    puts "c2_sizing: running $corner ($process, $vdd V, $temp C) in $folder"
    set log [file join $folder ngspice.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b c2_sizing.sp >& $log} message]
    cd $here
    if {$status} {
        fail "ngspice failed for $corner, see $log"
    }

    # Collect the measures
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)} $text] {
        dict set found $name $value
    }
    foreach name $measures {
        if {![dict exists $found $name] || ![string is double -strict [dict get $found $name]]} {
            fail "measure $name is missing for $corner, see $log"
        }
        set $name [dict get $found $name]
    }

    # Report the figures
    set half [expr {$vdd / 2.0}]
    puts "corner $corner"
    show tp_rise        [ps [expr {max($tp_rise_a, $tp_rise_b)}]] ps
    show tp_fall        [ps [expr {max($tp_fall_a, $tp_fall_b)}]] ps
    show qn_rise        [ps [expr {max($qn_rise_a, $qn_rise_b)}]] ps
    show qn_fall        [ps [expr {max($qn_fall_a, $qn_fall_b)}]] ps
    show q_rise         [ps $q_rise] ps
    show q_fall         [ps $q_fall] ps
    show t_reset        [ps [expr {max($t_reset_inputs, $t_reset_hold)}]] ps
    show vtrip_rise     [format %.3f $vtrip_rise] V
    show vtrip_fall     [format %.3f $vtrip_fall] V
    show margin_rise    [format %.3f [expr {$vdd - $vtrip_rise}]] V
    show margin_fall    [format %.3f $vtrip_fall] V
    show qn_fight_low   [format %.3f $qn_fight_low] V
    show qn_fight_high  [format %.3f $qn_fight_high] V

    # Check the logic levels, 10 % of the supply from each rail
    foreach name {q_hold_low_a q_hold_low_b q_reset_start q_after_reset q_reset_low} {
        if {[set $name] > 0.1 * $vdd} {
            lappend failures "$corner $name is [format %.3f [set $name]] V"
        }
    }
    foreach name {q_hold_high_a q_hold_high_b} {
        if {[set $name] < 0.9 * $vdd} {
            lappend failures "$corner $name is [format %.3f [set $name]] V"
        }
    }
    if {$qn_fight_low > $half || $qn_fight_high < $half} {
        lappend failures "$corner keeper wins a fight (QN at $qn_fight_low V and $qn_fight_high V)"
    }
}

if {[llength $failures] > 0} {
    fail "checks failed: [join $failures {, }]"
}
puts "c2_sizing: [expr {[llength $corners] / 4}] corners run, all checks passed"
