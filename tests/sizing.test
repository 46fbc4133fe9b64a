package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools sizing.tcl]
sizing::load C2
sizing::load C2A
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
proc scratch_project {name {cell C2}} {
    global root scratch
    set project [file join $scratch $name]
    file delete -force $project
    file mkdir [file join $project cells]
    foreach folder {lib tools benches char signoff} {
        file copy [file join $root $folder] [file join $project $folder]
    }
    file copy [file join $root cells $cell] [file join $project cells $cell]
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

# Run the driver on a cell and give its exit status and output
proc sizing {project cell args} {
    set command [list env {*}$args [info nameofexecutable] [file join $project tools sizing.tcl] \
        $cell [file join $project build]]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

puts "sizing.test: driver runs that must fail"
test missing-deck {a missing bench deck stops the driver} {
    set project [scratch_project missing_deck]
    file delete [file join $project benches c2_sizing.sp]
    lassign [sizing $project C2] status output
    list $status [string match "*no deck at*c2_sizing.sp*" $output]
} {1 1}
test missing-limits {a missing limits file stops the driver before any run} {
    set project [scratch_project missing_limits]
    file delete [file join $project signoff ihp_async.limits.toml]
    lassign [sizing $project C2] status output
    list $status [string match "*no limits file at*ihp_async.limits.toml*" $output] \
        [file exists [file join $project build sizing]]
} {1 1 0}
test missing-source {a missing cells/C2/netlist.tcl stops the driver} {
    set project [scratch_project missing_source]
    file delete [file join $project cells C2 netlist.tcl]
    lassign [sizing $project C2] status output
    list $status [string match "*netlist failed*" $output]
} {1 1}
test missing-netlist {a netlist writer that writes no file stops the driver} {
    set project [scratch_project missing_netlist]
    file copy -force [file join $cases silent_netlist.tcl] [file join $project lib netlist.tcl]
    lassign [sizing $project C2] status output
    list $status [string match "*no netlist at*C2.spice*" $output]
} {1 1}
test no-kit {a PDK_ROOT without the kit stops the driver} {
    set project [scratch_project no_kit]
    lassign [sizing $project C2 PDK_ROOT=[file join $scratch nokit]] status output
    list $status [string match "*no kit setup*" $output]
} {1 1}
test no-ngspice {a PATH without ngspice stops the driver} {
    set project [scratch_project no_ngspice]
    set empty [file join $scratch empty_path]
    file mkdir $empty
    lassign [sizing $project C2 PATH=$empty] status output
    list $status [string match "*ngspice failed*typ_1p20V_25C*" $output]
} {1 1}
test ngspice-error {an ngspice error exit stops the driver} {
    set project [scratch_project ngspice_error]
    edit [file join $project benches c2_sizing.sp] ".include setup.sp" ".include no_setup.sp"
    lassign [sizing $project C2] status output
    list $status [string match "*ngspice exited with status 1 for typ_1p20V_25C*" $output]
} {1 1}
test short-run {a run too short for its measures stops the driver} {
    set project [scratch_project short_run]
    edit [file join $project benches c2_sizing.sp] ".tran 1p 201n 0 5p" ".tran 1p 6n 0 5p"
    lassign [sizing $project C2] status output
    list $status [string match "*measure tp_rise_a failed for typ_1p20V_25C*" $output]
} {1 1}
test no-cell {a command line without a cell stops the driver} {
    set project [scratch_project no_cell]
    set status [catch {exec [info nameofexecutable] [file join $project tools sizing.tcl] 2>@1} output]
    list $status [string match "*usage: tools/sizing.tcl CELL ?BUILD?*" $output]
} {1 1}
test bad-cell {a cell name that is not a word stops the driver} {
    set project [scratch_project bad_cell]
    lassign [sizing $project ../C2] status output
    list $status [string match "*cell name \"../C2\" is not a single word*" $output]
} {1 1}
test c2a-missing-table {a missing cells/C2A/sizing.tcl stops the driver} {
    set project [scratch_project c2a_missing_table C2A]
    file delete [file join $project cells C2A sizing.tcl]
    lassign [sizing $project C2A] status output
    list $status [string match "*no sizing table at*C2A/sizing.tcl*" $output]
} {1 1}
test c2a-table-misspelt {a C2A table with a misspelt measure in a figure stops the driver} {
    set project [scratch_project c2a_table_misspelt C2A]
    edit [file join $project cells C2A sizing.tcl] {max($tp_rise_a, $tp_rise_p)} {max($tp_rise_a, $tp_rise_b)}
    lassign [sizing $project C2A] status output
    list $status [string match "*figure tp_rise of C2A cannot be worked out*tp_rise_b*" $output]
} {1 1}
test c2a-table-other-cell {a C2A table file that defines another cell stops the driver} {
    set project [scratch_project c2a_table_other_cell C2A]
    edit [file join $project cells C2A sizing.tcl] "sizing::table C2A" "sizing::table C2B"
    lassign [sizing $project C2A] status output
    list $status [string match "*sizing.tcl gives no sizing table for C2A*" $output]
} {1 1}
test c2a-missing-deck {a missing C2A bench deck stops the driver} {
    set project [scratch_project c2a_missing_deck C2A]
    file delete [file join $project benches c2a_sizing.sp]
    lassign [sizing $project C2A] status output
    list $status [string match "*no deck at*c2a_sizing.sp*" $output]
} {1 1}

puts "sizing.test: tables that must fail"
set good [dict create measures {x y} figures {x_worst ps {max($x, $y)}} low x high y fight {x y}]
foreach {name table message} [list \
    odd         [concat $good figures]                                 {sizing table of T is not a list of keys and values} \
    unknown-key [dict merge $good {extra 1}]                           {sizing table of T has an unknown key extra} \
    no-fight    [dict remove $good fight]                              {sizing table of T has no fight} \
    triples     [dict merge $good {figures {x_worst ps}}]              {figures of T are not triples of name, unit and formula} \
    unit        [dict merge $good {figures {x_worst ns {$x}}}]         {figure x_worst of T has an unknown unit ns} \
    one-fight   [dict merge $good {fight x}]                           {fight of T must name the low and the high level} \
    checked     [dict merge $good {low z}]                             {sizing table of T checks z, which is not a measure} \
    formula     [dict merge $good {figures {x_worst ps {max($x, $z)}}}] {figure x_worst of T cannot be worked out: can't read "z": no such variable}] {
    test table-$name "a table with a fault ($name) fails" -body {
        sizing::table T $table
    } -returnCodes error -result $message
}
test table-good {the reference table of the fault cases is accepted} {
    sizing::table T $good
    sizing::entry T fight
} {x y}

puts "sizing.test: reading ngspice output"
set typical [sizing::parse C2 [case typ.out]]
test typical-log {every measure of the typical log is read and passes} {
    list [llength [dict keys $typical]] [sizing::check C2 typ $typical 1.20]
} {23 {}}
test typical-report {the typical log gives the committed report} -body {
    sizing::report typ_1p20V_25C [sizing::figures C2 $typical 1.20]
} -output [case typ_report.txt]
test empty-log {an empty log fails} -body {
    sizing::parse C2 ""
} -returnCodes error -result {measure tp_rise_a is missing}
test measure-missing {a log without vtrip_fall fails} -body {
    sizing::parse C2 [case measure_missing.out]
} -returnCodes error -result {measure vtrip_fall is missing}
test measure-failed {a log where tp_rise_a failed fails} -body {
    sizing::parse C2 [case measure_failed.out]
} -returnCodes error -result {measure tp_rise_a failed}
test line-garbled {a cut q_rise line fails} -body {
    sizing::parse C2 [case line_garbled.out]
} -returnCodes error -match glob -result {cannot read log line * "q_rise *=  8.458221e"}
test empty-window {a MAX over a window outside the run fails} -body {
    sizing::parse C2 [case empty_window.out]
} -returnCodes error -result {measure q_hold_low_b has an empty window}

set c2a_typical [sizing::parse C2A [case c2a_typ.out]]
test c2a-typical-log {every measure of the C2A typical log is read and passes} {
    list [llength [dict keys $c2a_typical]] [sizing::check C2A typ $c2a_typical 1.20]
} {16 {}}
test c2a-typical-report {the C2A typical log gives the committed report} -body {
    sizing::report typ_1p20V_25C [sizing::figures C2A $c2a_typical 1.20]
} -output [case c2a_typ_report.txt]
test c2a-empty-log {an empty C2A log fails} -body {
    sizing::parse C2A ""
} -returnCodes error -result {measure tp_rise_a is missing}
test c2a-measure-missing {a C2A log without qn_fight_high fails} -body {
    sizing::parse C2A [case c2a_measure_missing.out]
} -returnCodes error -result {measure qn_fight_high is missing}
test c2a-measure-failed {a C2A log where tp_fall_p_high failed fails} -body {
    sizing::parse C2A [case c2a_measure_failed.out]
} -returnCodes error -result {measure tp_fall_p_high failed}
test c2a-line-garbled {a cut qn_rise_p_low line fails} -body {
    sizing::parse C2A [case c2a_line_garbled.out]
} -returnCodes error -match glob -result {cannot read log line * "qn_rise_p_low *targ=  5.139803e-"}
test c2a-empty-window {a MIN over a window outside the run fails} -body {
    sizing::parse C2A [case c2a_empty_window.out]
} -returnCodes error -result {measure q_hold_high_p has an empty window}
test c2a-wrong-table {the C2 log read with the C2A table fails} -body {
    sizing::parse C2A [case typ.out]
} -returnCodes error -result {measure tp_rise_p is missing}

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
            format %.1f [lindex [dict get [sizing::figures C2 $measured 1.20] $figure] 0]
        } 250.0
    }
}
foreach {figure first second} {
    tp_rise tp_rise_a      tp_rise_p
    tp_fall tp_fall_p_high tp_fall_p_low
    qn_rise qn_rise_p_high qn_rise_p_low
    qn_fall qn_fall_a      qn_fall_p
} {
    foreach {order one two} {first 250e-12 150e-12 second 150e-12 250e-12} {
        test c2a-$figure-$order "C2A $figure takes the slower edge when $order is slower" {
            set measured [dict replace $c2a_typical $first $one $second $two]
            format %.1f [lindex [dict get [sizing::figures C2A $measured 1.20] $figure] 0]
        } 250.0
    }
}

# Use the slow supply, so a check written for 1.2 V shows up
puts "sizing.test: level limits at 1.08 V"
set vdd 1.08
foreach {cell prefix measured low high} [list \
    C2 "" $typical {q_hold_low_a q_hold_low_b q_reset_start q_after_reset q_reset_low} {q_hold_high_a q_hold_high_b} \
    C2A c2a- $c2a_typical {q_hold_low_a} {q_hold_high_p}] {
    foreach name $low {
        test $prefix$name-inside "$cell $name 1 mV under 10 % of the supply passes" {
            sizing::check $cell slow [dict replace $measured $name [expr {0.1 * $vdd - 0.001}]] $vdd
        } {}
        test $prefix$name-past "$cell $name 1 mV over 10 % of the supply fails" {
            set failures [sizing::check $cell slow [dict replace $measured $name [expr {0.1 * $vdd + 0.001}]] $vdd]
            list [llength $failures] [string match "slow $name is 0.109 V" [lindex $failures 0]]
        } {1 1}
    }
    foreach name $high {
        test $prefix$name-inside "$cell $name 1 mV over 90 % of the supply passes" {
            sizing::check $cell slow [dict replace $measured $name [expr {0.9 * $vdd + 0.001}]] $vdd
        } {}
        test $prefix$name-past "$cell $name 1 mV under 90 % of the supply fails" {
            set failures [sizing::check $cell slow [dict replace $measured $name [expr {0.9 * $vdd - 0.001}]] $vdd]
            list [llength $failures] [string match "slow $name is 0.971 V" [lindex $failures 0]]
        } {1 1}
    }
    foreach {name inside past} {qn_fight_low -0.001 0.001 qn_fight_high 0.001 -0.001} {
        test $prefix$name-inside "$cell $name 1 mV on the stack side of half the supply passes" {
            sizing::check $cell slow [dict replace $measured $name [expr {$vdd / 2 + $inside}]] $vdd
        } {}
        test $prefix$name-past "$cell $name 1 mV on the keeper side of half the supply fails" {
            set failures [sizing::check $cell slow [dict replace $measured $name [expr {$vdd / 2 + $past}]] $vdd]
            list [llength $failures] [string match "slow keeper wins a fight*" [lindex $failures 0]]
        } {1 1}
    }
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

# Give the highest value of a waveform between two times
proc highest {waves name from to} {
    set top ""
    foreach x [dict get $waves time] y [dict get $waves $name] {
        if {$x >= $from && $x <= $to && ($top eq "" || $y > $top)} {
            set top $y
        }
    }
    if {$top eq ""} {
        error "no $name samples between $from and $to"
    }
    return $top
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

# Run the bench and the second decks of a cell at the typical corner
proc typical_runs {cell decks} {
    global cases scratch
    lassign [lrange [sizing::corners] 0 3] corner process supply temp
    set build [file join $scratch typical $cell]
    set netlist [sizing::write_netlist $cell $build]
    set runs [dict create]
    dict set runs measured [sizing::run_corner $cell $build $corner $process $supply $temp $netlist]
    dict set runs waves [waveforms [file join $build sizing $cell $corner [string tolower $cell]_sizing.data]]
    foreach {name deck} $decks {
        set folder [file join $build $name]
        sizing::prepare $folder [file join $cases $deck] $cell $corner $process $supply $temp $netlist
        set log($name) [ngspice::simulate $folder [file join $cases $deck]]
    }

    # Take the trip point from the sweep and the fight levels from the operating point
    set sweep [waveforms [file join $build trip_dc trip_dc.data]]
    dict set runs dc_trip [crossing [dict get $sweep v-sweep] [dict get $sweep v(xtrip.qn)] [expr {$supply / 2}] fall -1]
    foreach node {xfall xrise} {
        if {![regexp "\\mv\\($node\\.qn\\)\\s*=\\s*(\\S+)" $log(keeper_op) -> level]} {
            error "no v($node.qn) in [file join $build keeper_op ngspice.log]"
        }
        dict set runs op $node $level
    }
    return $runs
}

puts "sizing.test: typical corner against a second method"
lassign [lrange [sizing::corners] 0 3] - - supply -
foreach {cell decks} {
    C2  {trip_dc trip_dc.sp keeper_op keeper_op.sp}
    C2A {trip_dc c2a_trip_dc.sp keeper_op c2a_keeper_op.sp}
} {
    puts "sizing.test: running $cell at the typical corner"
    try {
        set runs($cell) [typical_runs $cell $decks]
    } on error message {
        set runs($cell) [dict create error $message]
    }
}

# Give one result of the typical runs, or stop the test when they failed
proc typical {cell args} {
    global runs
    if {[dict exists $runs($cell) error]} {
        error "typical runs of $cell failed: [dict get $runs($cell) error]"
    }
    return [dict get $runs($cell) {*}$args]
}

set half [expr {$supply / 2}]
set high [expr {0.9 * $supply}]
set low [expr {0.1 * $supply}]
test delay {tp_rise_b matches the B to Q rise in the waveforms} {
    compare [typical C2 measured tp_rise_b] [interval [typical C2 waves] v(b) $half v(q) $half rise 2.9e-9]
} "within 2 %"
test delay-edge {the falling B to Q delay is outside the tolerance of tp_rise_b} {
    string match "within*" [compare [typical C2 measured tp_rise_b] [interval [typical C2 waves] v(b) $half v(q) $half fall 8.9e-9]]
} 0
test transition {qn_fall_b matches the QN fall in the waveforms} {
    compare [typical C2 measured qn_fall_b] [interval [typical C2 waves] v(x1.qn) $high v(x1.qn) $low fall 2.9e-9]
} "within 2 %"
test transition-edge {the QN rise is outside the tolerance of qn_fall_b} {
    string match "within*" [compare [typical C2 measured qn_fall_b] [interval [typical C2 waves] v(x1.qn) $low v(x1.qn) $high rise 8.9e-9]]
} 0
test trip {vtrip_rise matches the rising DC sweep} {
    compare [typical C2 measured vtrip_rise] [typical C2 dc_trip]
} "within 2 %"
test trip-sense {vtrip_fall is outside the tolerance of the rising DC sweep} {
    string match "within*" [compare [typical C2 measured vtrip_fall] [typical C2 dc_trip]]
} 0
test keeper-low {qn_fight_low matches the operating point with Q held low} {
    compare [typical C2 measured qn_fight_low] [typical C2 op xfall]
} "within 2 %"
test keeper-high {qn_fight_high matches the operating point with Q held high} {
    compare [typical C2 measured qn_fight_high] [typical C2 op xrise]
} "within 2 %"
test keeper-sense {qn_fight_high is outside the tolerance of the operating point with Q held low} {
    string match "within*" [compare [typical C2 measured qn_fight_high] [typical C2 op xfall]]
} 0

# Check each C2A delay against its own edge in the waveforms
foreach {name from edge after} {
    tp_rise_p      v(p) rise 2.9e-9
    tp_fall_p_low  v(a) fall 4.9e-9
    tp_rise_a      v(a) rise 6.9e-9
    tp_fall_p_high v(a) fall 7.9e-9
} {
    test c2a-delay-$name "C2A $name matches its edge in the waveforms" {
        compare [typical C2A measured $name] [interval [typical C2A waves] $from $half v(q) $half $edge $after]
    } "within 2 %"
}
test c2a-delay-edge {the A fall to Q with P high is outside the tolerance of tp_rise_a} {
    string match "within*" [compare [typical C2A measured tp_rise_a] [interval [typical C2A waves] v(a) $half v(q) $half fall 7.9e-9]]
} 0
test c2a-transition {C2A qn_fall_p matches the QN fall in the waveforms} {
    compare [typical C2A measured qn_fall_p] [interval [typical C2A waves] v(x1.qn) $high v(x1.qn) $low fall 2.9e-9]
} "within 2 %"
test c2a-transition-rise {C2A qn_rise_p_high matches the QN rise in the waveforms} {
    compare [typical C2A measured qn_rise_p_high] [interval [typical C2A waves] v(x1.qn) $low v(x1.qn) $high rise 7.9e-9]
} "within 2 %"
test c2a-transition-edge {the QN rise is outside the tolerance of C2A qn_fall_p} {
    string match "within*" [compare [typical C2A measured qn_fall_p] [interval [typical C2A waves] v(x1.qn) $low v(x1.qn) $high rise 7.9e-9]]
} 0
test c2a-hold {C2A q_hold_low_a matches the highest Q from the A edge on} {
    compare [typical C2A measured q_hold_low_a] [highest [typical C2A waves] v(q) 2e-9 2.95e-9]
} "within 2 %"
test c2a-hold-sense {the highest Q before the A edge is outside the tolerance of C2A q_hold_low_a} {
    string match "within*" [compare [typical C2A measured q_hold_low_a] [highest [typical C2A waves] v(q) 1e-9 1.95e-9]]
} 0
test c2a-trip {C2A vtrip_rise matches the rising DC sweep of A} {
    compare [typical C2A measured vtrip_rise] [typical C2A dc_trip]
} "within 2 %"
test c2a-trip-sense {C2A vtrip_fall is outside the tolerance of the rising DC sweep} {
    string match "within*" [compare [typical C2A measured vtrip_fall] [typical C2A dc_trip]]
} 0
test c2a-keeper-low {C2A qn_fight_low matches the operating point with Q held low} {
    compare [typical C2A measured qn_fight_low] [typical C2A op xfall]
} "within 2 %"
test c2a-keeper-high {C2A qn_fight_high matches the operating point with Q held high} {
    compare [typical C2A measured qn_fight_high] [typical C2A op xrise]
} "within 2 %"
test c2a-keeper-sense {C2A qn_fight_high is outside the tolerance of the operating point with Q held low} {
    string match "within*" [compare [typical C2A measured qn_fight_high] [typical C2A op xfall]]
} 0
cleanupTests
