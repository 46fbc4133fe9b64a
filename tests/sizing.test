package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools c2_sizing.tcl]
set cases [file join $root tests cases sizing]
set scratch [file join $root build tests sizing]
file delete -force $scratch
file mkdir $scratch
set tolerance 0.02

# Read a case file
proc case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Copy the driver and its sources into a scratch project
proc scratch_project {name} {
    global root scratch
    set project [file join $scratch $name]
    file delete -force $project
    file mkdir [file join $project cells]
    foreach folder {lib tools benches char} {
        file copy [file join $root $folder] [file join $project $folder]
    }
    file copy [file join $root cells C2] [file join $project cells C2]
    return $project
}

# Replace one piece of text in a scratch file
proc edit {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "edit '$from' not found in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# Run the driver and give its exit status and output
proc sizing {project args} {
    set command [list env {*}$args [info nameofexecutable] [file join $project tools c2_sizing.tcl] \
        [file join $project build]]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

puts "sizing.test: driver runs that must fail"
test missing-deck {a missing bench deck stops the driver} {
    set project [scratch_project missing_deck]
    file delete [file join $project benches c2_sizing.sp]
    lassign [sizing $project] status output
    list $status [string match "*no deck at*c2_sizing.sp*" $output]
} {1 1}
test missing-source {a missing cells/C2/netlist.tcl stops the driver} {
    set project [scratch_project missing_source]
    file delete [file join $project cells C2 netlist.tcl]
    lassign [sizing $project] status output
    list $status [string match "*netlist failed*" $output]
} {1 1}
test missing-netlist {a netlist writer that writes no file stops the driver} {
    set project [scratch_project missing_netlist]
    file copy -force [file join $cases silent_netlist.tcl] [file join $project lib netlist.tcl]
    lassign [sizing $project] status output
    list $status [string match "*no netlist at*C2.spice*" $output]
} {1 1}
test no-kit {a PDK_ROOT without the kit stops the driver} {
    set project [scratch_project no_kit]
    lassign [sizing $project PDK_ROOT=[file join $scratch nokit]] status output
    list $status [string match "*no kit setup*" $output]
} {1 1}
test no-ngspice {a PATH without ngspice stops the driver} {
    set project [scratch_project no_ngspice]
    set empty [file join $scratch empty_path]
    file mkdir $empty
    lassign [sizing $project PATH=$empty] status output
    list $status [string match "*ngspice failed*typ_1p20V_25C*" $output]
} {1 1}
test ngspice-error {an ngspice error exit stops the driver} {
    set project [scratch_project ngspice_error]
    edit [file join $project benches c2_sizing.sp] ".include setup.sp" ".include no_setup.sp"
    lassign [sizing $project] status output
    list $status [string match "*ngspice exited with status 1 for typ_1p20V_25C*" $output]
} {1 1}
test short-run {a run too short for its measures stops the driver} {
    set project [scratch_project short_run]
    edit [file join $project benches c2_sizing.sp] ".tran 1p 201n 0 5p" ".tran 1p 6n 0 5p"
    lassign [sizing $project] status output
    list $status [string match "*measure tp_rise_a failed for typ_1p20V_25C*" $output]
} {1 1}

puts "sizing.test: reading ngspice output"
set typical [c2_sizing::parse [case typ.out]]
test typical-log {every measure of the typical log is read and passes} {
    list [llength [dict keys $typical]] [c2_sizing::check typ $typical 1.20]
} {23 {}}
test typical-report {the typical log gives the committed report} -body {
    c2_sizing::report typ_1p20V_25C [c2_sizing::figures $typical 1.20]
} -output [case typ_report.txt]
test empty-log {an empty log fails} -body {
    c2_sizing::parse ""
} -returnCodes error -result {measure tp_rise_a is missing}
test measure-missing {a log without vtrip_fall fails} -body {
    c2_sizing::parse [case measure_missing.out]
} -returnCodes error -result {measure vtrip_fall is missing}
test measure-failed {a log where tp_rise_a failed fails} -body {
    c2_sizing::parse [case measure_failed.out]
} -returnCodes error -result {measure tp_rise_a failed}
test line-garbled {a cut q_rise line fails} -body {
    c2_sizing::parse [case line_garbled.out]
} -returnCodes error -match glob -result {cannot read log line * "q_rise *=  8.458221e"}
test empty-window {a MAX over a window outside the run fails} -body {
    c2_sizing::parse [case empty_window.out]
} -returnCodes error -result {measure q_hold_low_b has an empty window}

puts "sizing.test: worst of two edges"
foreach {figure first second} {
    tp_rise tp_rise_a      tp_rise_b
    tp_fall tp_fall_a      tp_fall_b
    qn_rise qn_rise_a      qn_rise_b
    qn_fall qn_fall_a      qn_fall_b
    t_reset t_reset_inputs t_reset_hold
} {
    foreach {order one two} {first 250e-12 150e-12 second 150e-12 250e-12} {
        test $figure-$order "$figure takes the slower edge when $order is slower" {
            set measured [dict replace $typical $first $one $second $two]
            format %.1f [lindex [dict get [c2_sizing::figures $measured 1.20] $figure] 0]
        } 250.0
    }
}

# Use the slow supply, so a check written for 1.2 V shows up
puts "sizing.test: level limits at 1.08 V"
set vdd 1.08
foreach name {q_hold_low_a q_hold_low_b q_reset_start q_after_reset q_reset_low} {
    test $name-inside "$name 1 mV under 10 % of the supply passes" {
        c2_sizing::check slow [dict replace $typical $name [expr {0.1 * $vdd - 0.001}]] $vdd
    } {}
    test $name-past "$name 1 mV over 10 % of the supply fails" {
        set failures [c2_sizing::check slow [dict replace $typical $name [expr {0.1 * $vdd + 0.001}]] $vdd]
        list [llength $failures] [string match "slow $name is 0.109 V" [lindex $failures 0]]
    } {1 1}
}
foreach name {q_hold_high_a q_hold_high_b} {
    test $name-inside "$name 1 mV over 90 % of the supply passes" {
        c2_sizing::check slow [dict replace $typical $name [expr {0.9 * $vdd + 0.001}]] $vdd
    } {}
    test $name-past "$name 1 mV under 90 % of the supply fails" {
        set failures [c2_sizing::check slow [dict replace $typical $name [expr {0.9 * $vdd - 0.001}]] $vdd]
        list [llength $failures] [string match "slow $name is 0.971 V" [lindex $failures 0]]
    } {1 1}
}
foreach {name inside past} {qn_fight_low -0.001 0.001 qn_fight_high 0.001 -0.001} {
    test $name-inside "$name 1 mV on the stack side of half the supply passes" {
        c2_sizing::check slow [dict replace $typical $name [expr {$vdd / 2 + $inside}]] $vdd
    } {}
    test $name-past "$name 1 mV on the keeper side of half the supply fails" {
        set failures [c2_sizing::check slow [dict replace $typical $name [expr {$vdd / 2 + $past}]] $vdd]
        list [llength $failures] [string match "slow keeper wins a fight*" [lindex $failures 0]]
    } {1 1}
}

# Read a wrdata file into one list per column
proc waveforms {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    set columns [dict create]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "cannot read \"$line\" in $path"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "cannot read \"$line\" in $path"
            }
            dict lappend columns $name $value
        }
    }
    if {[dict size $columns] == 0} {
        error "no data in $path"
    }
    return $columns
}

# Find the first crossing of a level after a given scale value
proc crossing {scale values level edge after} {
    foreach x $scale y $values {
        if {[info exists last_x] && $x > $after} {
            if {($edge eq "rise" && $last_y < $level && $y >= $level)
                    || ($edge eq "fall" && $last_y > $level && $y <= $level)} {
                return [expr {$last_x + ($level - $last_y) * ($x - $last_x) / ($y - $last_y)}]
            }
        }
        set last_x $x
        set last_y $y
    }
    error "no $edge crossing of $level after $after"
}

# Give the time between two crossings of the bench waveforms
proc interval {waves from from_level to to_level edge after} {
    set time [dict get $waves time]
    set start [crossing $time [dict get $waves $from] $from_level $edge $after]
    set end [crossing $time [dict get $waves $to] $to_level $edge $after]
    return [expr {$end - $start}]
}

# Compare a reported figure with its second method
proc compare {value reference} {
    global tolerance
    if {abs($value - $reference) <= $tolerance * abs($reference)} {
        return "within [expr {round($tolerance * 100)}] %"
    }
    return [format "%.4g against %.4g, %.1f %% apart" $value $reference \
        [expr {100.0 * ($value - $reference) / $reference}]]
}

# Run the bench and the second decks at the typical corner
puts "sizing.test: typical corner against a second method"
set typical_error ""
try {
    lassign [lrange $c2_sizing::corners 0 3] corner process supply temp
    set build [file join $scratch typical]
    set netlist [c2_sizing::write_netlist $build]
    set measured [c2_sizing::run_corner $build $corner $process $supply $temp $netlist]
    set waves [waveforms [file join $build sizing $corner c2_sizing.data]]
    foreach deck {trip_dc keeper_op} {
        set folder [file join $build $deck]
        c2_sizing::prepare $folder [file join $cases $deck.sp] $corner $process $supply $temp $netlist
        set log($deck) [ngspice::simulate $folder [file join $cases $deck.sp]]
    }
    set sweep [waveforms [file join $build trip_dc trip_dc.data]]
    set dc_trip [crossing [dict get $sweep v-sweep] [dict get $sweep v(xtrip.qn)] [expr {$supply / 2}] fall -1]
    foreach node {xfall xrise} {
        if {![regexp "\\mv\\($node\\.qn\\)\\s*=\\s*(\\S+)" $log(keeper_op) -> op($node)]} {
            error "no v($node.qn) in [file join $build keeper_op ngspice.log]"
        }
    }
} on error message {
    set typical_error $message
}

# Stop a test when the typical runs failed
proc typical {} {
    global typical_error
    if {$typical_error ne ""} {
        error "typical runs failed: $typical_error"
    }
}

set half [expr {$supply / 2}]
set high [expr {0.9 * $supply}]
set low [expr {0.1 * $supply}]
test delay {tp_rise_b matches the B to Q rise in the waveforms} {
    typical
    compare [dict get $measured tp_rise_b] [interval $waves v(b) $half v(q) $half rise 2.9e-9]
} "within 2 %"
test delay-edge {the falling B to Q delay is outside the tolerance of tp_rise_b} {
    typical
    string match "within*" [compare [dict get $measured tp_rise_b] [interval $waves v(b) $half v(q) $half fall 8.9e-9]]
} 0
test transition {qn_fall_b matches the QN fall in the waveforms} {
    typical
    compare [dict get $measured qn_fall_b] [interval $waves v(x1.qn) $high v(x1.qn) $low fall 2.9e-9]
} "within 2 %"
test transition-edge {the QN rise is outside the tolerance of qn_fall_b} {
    typical
    string match "within*" [compare [dict get $measured qn_fall_b] [interval $waves v(x1.qn) $low v(x1.qn) $high rise 8.9e-9]]
} 0
test trip {vtrip_rise matches the rising DC sweep} {
    typical
    compare [dict get $measured vtrip_rise] $dc_trip
} "within 2 %"
test trip-sense {vtrip_fall is outside the tolerance of the rising DC sweep} {
    typical
    string match "within*" [compare [dict get $measured vtrip_fall] $dc_trip]
} 0
test keeper-low {qn_fight_low matches the operating point with Q held low} {
    typical
    compare [dict get $measured qn_fight_low] $op(xfall)
} "within 2 %"
test keeper-high {qn_fight_high matches the operating point with Q held high} {
    typical
    compare [dict get $measured qn_fight_high] $op(xrise)
} "within 2 %"
test keeper-sense {qn_fight_high is outside the tolerance of the operating point with Q held low} {
    typical
    string match "within*" [compare [dict get $measured qn_fight_high] $op(xfall)]
} 0
cleanupTests
