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
set tolerance 0.001

# Read a case file
proc case {name} {
    global cases
    return [ngspice::slurp [file join $cases $name]]
}

# Read an expected output, leaving out its header comments
proc expected {name} {
    set lines {}
    foreach line [split [case $name] \n] {
        if {![string match "#*" $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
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
    set text [ngspice::slurp $path]
    if {[string first $from $text] < 0} {
        error "edit '$from' not found in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# Run the driver on a cell and give its exit status and output
proc sizing {project cell args} {
    set options {}
    while {[string index [lindex $args 0] 0] eq "-"} {
        lappend options [lindex $args 0]
        set args [lrange $args 1 end]
        if {[lindex $options end] eq "-workers"} {
            lappend options [lindex $args 0]
            set args [lrange $args 1 end]
        }
    }
    set command [list env {*}$args [info nameofexecutable] [file join $project tools sizing.tcl] \
        $cell [file join $project build] {*}$options]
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
test short-run {a run too short for its measures stops the driver before any run} {
    set project [scratch_project short_run]
    edit [file join $project benches c2_sizing.sp] ".tran 1p 34n 0 5p" ".tran 1p 6n 0 5p"
    lassign [sizing $project C2] status output
    list $status [string match "*measure tp_fall_b of c2_sizing.sp gives td at 7.9e-09 s, after the run stops at 6e-09 s*" $output] \
        [file exists [file join $project build sizing]]
} {1 1 0}
test no-cell {a command line without a cell stops the driver} {
    set project [scratch_project no_cell]
    set status [catch {exec [info nameofexecutable] [file join $project tools sizing.tcl] 2>@1} output]
    list $status [string match "*usage: tools/sizing.tcl CELL ?BUILD? ?-sweep? ?-workers N?*" $output]
} {1 1}
test bad-cell {a cell name that is not a word stops the driver} {
    set project [scratch_project bad_cell]
    lassign [sizing $project ../C2] status output
    list $status [string match "*cell name \"../C2\" is not a single word*" $output]
} {1 1}
test bad-option {an unknown option stops the driver} {
    set project [scratch_project bad_option]
    lassign [sizing $project C2 -sweeps] status output
    list $status [string match "*unknown option -sweeps*" $output]
} {1 1}
test bad-workers {a worker count of zero stops the driver} {
    set project [scratch_project bad_workers]
    lassign [sizing $project C2 -sweep -workers 0] status output
    list $status [string match "*-workers needs a whole number above zero*" $output]
} {1 1}
test c2a-missing-table {a missing cells/C2A/sizing.tcl stops the driver} {
    set project [scratch_project c2a_missing_table C2A]
    file delete [file join $project cells C2A sizing.tcl]
    lassign [sizing $project C2A] status output
    list $status [string match "*no sizing table at*C2A/sizing.tcl*" $output]
} {1 1}
test c2a-table-misspelt {a C2A table with a misspelt measure in a figure stops the driver} {
    set project [scratch_project c2a_table_misspelt C2A]
    edit [file join $project cells C2A sizing.tcl] {ps {$tp_rise_p}} {ps {$tp_rise_b}}
    lassign [sizing $project C2A] status output
    list $status [string match "*figure tp_rise_p of C2A cannot be worked out*tp_rise_b*" $output]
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

puts "sizing.test: sweeps that must fail"
test sweep-unknown-device {a sweep group naming a device that is not in the netlist stops before any run} {
    set project [scratch_project sweep_unknown_device]
    edit [file join $project cells C2 sizing.tcl] "{nA1 nB1 nB2 nA2}" "{nA1 nX nB2 nA2}"
    lassign [sizing $project C2 -sweep -workers 2] status output
    list $status [string match "*device nX is not in the C2 netlist*" $output] \
        [file exists [file join $project build sizing C2 sweep p01]]
} {1 1 0}
test sweep-band {a sweep width past the NMOS band stops before any run} {
    set project [scratch_project sweep_band]
    edit [file join $project cells C2 sizing.tcl] "{0.25 0.30 0.35 0.40 0.45}" "{0.25 0.30 0.35 0.40 0.701}"
    lassign [sizing $project C2 -sweep -workers 2] status output
    list $status [string match "*width 0.701 um of nA1 is outside 0.15 to 0.70 um for sg13_lv_nmos*" $output] \
        [file exists [file join $project build sizing C2 sweep p01]]
} {1 1 0}
test sweep-no-ngspice {a sweep whose runs cannot start lists every point as failed and chooses none} {
    set project [scratch_project sweep_no_ngspice]
    set empty [file join $scratch empty_path]
    file mkdir $empty
    lassign [sizing $project C2 -sweep -workers 4 PATH=$empty] status output
    set failed [regexp -all -line {^p\d+ .*failed: typ_1p20V_25C: cannot start ngspice} $output]
    list $status $failed [string match "*no point of C2 passed its checks within the bounds*" $output] \
        [string match "*best*" $output] [string match "*gate width bounds A at most 1.40 um, B at most 1.40 um*" $output]
} {1 90 1 0 1}

puts "sizing.test: tables that must fail"
set good [dict create measures {x y} figures {x_worst ps {max($x, $y)} x_energy fJ {$x}} low x high y \
    reference {x_worst x_energy} \
    sweep {groups {stack {nA nB} {0.15 0.30}} worst x_worst energy x_energy margins {} inputs {A} bounds {A 1.0}}]
proc swept {key value} {
    set table $::good
    dict set table sweep $key $value
    return $table
}
foreach {name table message} [list \
    odd            [concat $good figures]                                   {sizing table of T is not a list of keys and values} \
    unknown-key    [dict merge $good {extra 1}]                             {sizing table of T has an unknown key extra} \
    no-sweep       [dict remove $good sweep]                                {sizing table of T has no sweep} \
    no-reference   [dict remove $good reference]                            {sizing table of T has no reference} \
    triples        [dict merge $good {figures {x_worst ps}}]                {figures of T are not triples of name, unit and formula} \
    unit           [dict merge $good {figures {x_worst ns {$x}}}]           {figure x_worst of T has an unknown unit ns} \
    checked        [dict merge $good {low z}]                               {sizing table of T checks z, which is not a measure} \
    formula        [dict merge $good {figures {x_worst ps {max($x, $z)} x_energy fJ {$x}}}] {figure x_worst of T cannot be worked out: can't read "z": no such variable} \
    reference-odd  [dict merge $good {reference {x_worst}}]                 {reference of T is not pairs of a figure and its reference figure} \
    reference-name [dict merge $good {reference {x_worst y_worst}}]         {reference of T names y_worst, which is not a figure} \
    sweep-odd      [swept groups {stack {nA nB}}]                           {groups of T are not triples of name, devices and widths} \
    sweep-key      [dict merge $good [dict create sweep [dict merge [dict get $good sweep] {extra 1}]]] {sweep of T has an unknown key extra} \
    sweep-missing  [dict merge $good [dict create sweep [dict remove [dict get $good sweep] bounds]]] {sweep of T has no bounds} \
    group-empty    [swept groups {stack {} {0.15}}]                         {group stack of T needs devices and widths} \
    device-twice   [swept groups {stack {nA nB} {0.15} keep {nb} {0.15}}]   {device nb of T is in more than one group} \
    width-garbled  [swept groups {stack {nA} {0.15 0.2x}}]                  {group stack of T has a width "0.2x" that is not a plain number in um} \
    width-fine     [swept groups {stack {nA} {0.1505}}]                     {group stack of T has a width "0.1505" that is not a plain number in um} \
    width-least    [swept groups {stack {nA} {0.149}}]                      {group stack of T has a width of 0.149 um, below the least width of 0.15 um} \
    worst-unknown  [swept worst y_worst]                                    {sweep of T names y_worst, which is not a figure} \
    worst-two      [swept worst {x_worst x_energy}]                         {sweep of T must name one worst edge and one energy} \
    bound-odd      [swept bounds {A}]                                       {bounds of T are not pairs of an input and its largest gate width} \
    bound-input    [swept bounds {B 1.0}]                                   {bounds of T name B, which is not a listed input} \
    bound-shape    [swept bounds {A {1.70 0.15}}]                           {bound of T on A is not a plain width above zero in um} \
    bound-garbled  [swept bounds {A 1.4x}]                                  {bound of T on A is not a plain width above zero in um} \
    bound-zero     [swept bounds {A 0.0}]                                   {bound of T on A is not a plain width above zero in um}] {
    test table-$name "a table with a fault ($name) fails" -body {
        sizing::table T $table
    } -returnCodes error -result $message
}
test table-good {the reference table of the fault cases is accepted} {
    sizing::table T $good
    sizing::entry T sweep worst
} {x_worst}
test table-least {a width of exactly 0.15 um is accepted} {
    sizing::table T [swept groups {stack {nA} {0.15}}]
    sizing::entry T sweep groups
} {stack {nA} {0.15}}

puts "sizing.test: benches that must fail"
proc bench_copy {name from to} {
    global root scratch
    set path [file join $scratch $name.sp]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] [ngspice::slurp [file join $root benches c2_sizing.sp]]]
    close $channel
    return $path
}
test deck-good {both benches keep every measure inside the run} {
    list [dict size [sizing::check_deck [sizing::deck C2]]] [dict size [sizing::check_deck [sizing::deck C2A]]]
} [list [llength [sizing::entry C2 measures]] [llength [sizing::entry C2A measures]]]
test deck-edge {a window that ends exactly at the stop time is accepted} {
    dict exists [sizing::check_deck [bench_copy deck_edge "FROM=33n TO=34n" "FROM=33n TO=34.0n"]] q_low_reset_hold
} 1
test deck-past {a window 1 ps past the stop time fails} -body {
    sizing::check_deck [bench_copy deck_past "FROM=33n TO=34n" "FROM=33n TO=34.001n"]
} -returnCodes error -result {measure q_low_reset_hold of deck_past.sp gives to at 3.4001e-08 s, after the run stops at 3.4e-08 s}
test deck-expression {a window given as an expression fails} -body {
    sizing::check_deck [bench_copy deck_expression "FROM=33n TO=34n" "FROM=33n TO={34n}"]
} -returnCodes error -result {measure q_low_reset_hold gives to={34n}, which is not a plain time}
test deck-seconds-unit {a time written with its unit, 34ns, reads as 34n} {
    expr {[sizing::seconds 34ns] == [sizing::seconds 34n] && abs([sizing::seconds 34n] - 34e-9) < 1e-21}
} 1
test deck-past-unit {a window 1 ps past the stop time fails when written as 34.001ns} -body {
    sizing::check_deck [bench_copy deck_past_unit "FROM=33n TO=34n" "FROM=33n TO=34.001ns"]
} -returnCodes error -result {measure q_low_reset_hold of deck_past_unit.sp gives to at 3.4001e-08 s, after the run stops at 3.4e-08 s}
test deck-signed {a signed time fails} -body {
    sizing::seconds -1n
} -returnCodes error -result {"-1n" is not a time}
test deck-no-tran {a bench without .tran fails} -body {
    sizing::check_deck [bench_copy deck_no_tran ".tran 1p 34n 0 5p" ""]
} -returnCodes error -result {the bench has no .tran line}
test compose-none {a bench without the setup include fails} -body {
    sizing::compose "title\n.end" "* setup"
} -returnCodes error -result {the bench has 0 lines ".include setup.sp", it needs exactly one}
test compose-two {a bench with two setup includes fails} -body {
    sizing::compose "title\n.include setup.sp\n.include setup.sp\n.end" "* setup"
} -returnCodes error -result {the bench has 2 lines ".include setup.sp", it needs exactly one}
test compose-one {the setup takes the place of the include line} {
    sizing::compose "title\n.include setup.sp\n.end" "* setup\n.temp 25"
} "title\n* setup\n.temp 25\n.end"

puts "sizing.test: reading ngspice output"
set typical [sizing::parse C2 [case typ.out]]
test typical-log {every measure of the typical log is read and passes} {
    list [llength [dict keys $typical]] [sizing::check C2 typ $typical 1.20]
} [list [llength [sizing::entry C2 measures]] {}]
test typical-report {the typical log gives the expected report with the kit gates beside} -body {
    sizing::report C2 typ_1p20V_25C [sizing::figures C2 $typical 1.20]
} -output [expected typ_report.txt]
test empty-log {an empty log fails} -body {
    sizing::parse C2 ""
} -returnCodes error -result {measure tp_rise_a is missing}
test measure-missing {a log without ref_charge_cycle_a fails} -body {
    sizing::parse C2 [case measure_missing.out]
} -returnCodes error -result {measure ref_charge_cycle_a is missing}
test measure-failed {a log where t_reset_inputs failed fails} -body {
    sizing::parse C2 [case measure_failed.out]
} -returnCodes error -result {measure t_reset_inputs failed}
test line-garbled {a cut ref_tp_rise_a line fails} -body {
    sizing::parse C2 [case line_garbled.out]
} -returnCodes error -match glob -result {cannot read log line * "ref_tp_rise_a *targ=  1.223897e-"}
test empty-window {a MAX over a window outside the run fails} -body {
    sizing::parse C2 [case empty_window.out]
} -returnCodes error -result {measure q_low_after_reset has an empty window}
test integ-short {an INTEG that ngspice cut at the end of a short run fails} -body {
    sizing::parse C2 [case integ_short.out]
} -returnCodes error -result {measure charge_cycle_a ends at 1.65e-08 s, where its window ends at 1.79e-08 s}

set c2a_typical [sizing::parse C2A [case c2a_typ.out]]
test c2a-typical-log {every measure of the C2A typical log is read and passes} {
    list [llength [dict keys $c2a_typical]] [sizing::check C2A typ $c2a_typical 1.20]
} [list [llength [sizing::entry C2A measures]] {}]
test c2a-typical-report {the C2A typical log gives the expected report} -body {
    sizing::report C2A typ_1p20V_25C [sizing::figures C2A $c2a_typical 1.20]
} -output [expected c2a_typ_report.txt]
test c2a-empty-log {an empty C2A log fails} -body {
    sizing::parse C2A ""
} -returnCodes error -result {measure tp_rise_a is missing}
test c2a-measure-missing {a C2A log without qn_kept_low fails} -body {
    sizing::parse C2A [case c2a_measure_missing.out]
} -returnCodes error -result {measure qn_kept_low is missing}
test c2a-measure-failed {a C2A log where tp_fall_p_high failed fails} -body {
    sizing::parse C2A [case c2a_measure_failed.out]
} -returnCodes error -result {measure tp_fall_p_high failed}
test c2a-line-garbled {a charge_cycle_p line with a window start of nan fails} -body {
    sizing::parse C2A [case c2a_line_garbled.out]
} -returnCodes error -match glob -result {cannot read log line * "charge_cycle_p *from=  nan to=  8.90000e-09"}
test c2a-empty-window {a MIN over a window outside the run fails} -body {
    sizing::parse C2A [case c2a_empty_window.out]
} -returnCodes error -result {measure q_high_a has an empty window}
test c2a-integ-short {a C2A INTEG cut at the end of a short run fails} -body {
    sizing::parse C2A [case c2a_integ_short.out]
} -returnCodes error -result {measure charge_cycle_a ends at 1.25e-08 s, where its window ends at 1.69e-08 s}
test c2a-wrong-table {the C2 log read with the C2A table fails on a window of the C2 bench} -body {
    sizing::parse C2A [case typ.out]
} -returnCodes error -result {measure charge_cycle_a ends at 1.79e-08 s, where its window ends at 1.69e-08 s}

# Give one figure of a cell from measures with some of them replaced
proc figure {cell measured name replacements {vdd 1.20}} {
    set measured [dict replace $measured {*}$replacements]
    return [format %.3f [lindex [dict get [sizing::figures $cell $measured $vdd] $name] 0]]
}

puts "sizing.test: worst of several"
foreach {cell measured figure names low high result} [list \
    C2  $typical     tp_worst      {tp_rise_a tp_rise_b tp_fall_a tp_fall_b}                     150e-12 250e-12 250.000 \
    C2  $typical     ref_tp_worst  {ref_tp_rise_a ref_tp_rise_b ref_tp_fall_a ref_tp_fall_b}     150e-12 250e-12 250.000 \
    C2  $typical     e_cycle       {charge_cycle_a charge_cycle_b}                               -10e-15 -20e-15 24.000 \
    C2  $typical     ref_e_cycle   {ref_charge_cycle_a ref_charge_cycle_b}                       -10e-15 -20e-15 24.000 \
    C2  $typical     t_reset       {t_reset_inputs t_reset_hold}                                 150e-12 250e-12 250.000 \
    C2A $c2a_typical tp_worst      {tp_rise_a tp_rise_p tp_fall_p_high tp_fall_p_low}            150e-12 250e-12 250.000 \
    C2A $c2a_typical e_cycle       {charge_cycle_a charge_cycle_p}                               -10e-15 -20e-15 24.000] {
    foreach slow $names {
        test $cell-$figure-$slow "$cell $figure takes $slow when it is the worst" {
            set replacements {}
            foreach name $names {
                lappend replacements $name [expr {$name eq $slow ? $high : $low}]
            }
            figure $cell $measured $figure $replacements
        } $result
    }
}

# Check each rail-side excursion and kept level as the worst, measured from its own rail
foreach {cell measured figure names} [list \
    C2  $typical     qn_excursion {qn_min_a qn_min_b qn_max_a qn_max_b} \
    C2  $typical     qn_kept      {qn_kept_high_a qn_kept_high_b qn_kept_low_a qn_kept_low_b} \
    C2A $c2a_typical qn_excursion {qn_min_a qn_max_p qn_min_p_rise qn_min_p_fall} \
    C2A $c2a_typical qn_kept      {qn_kept_high qn_kept_low}] {
    foreach worst $names {
        test $cell-$figure-$worst "$cell $figure takes $worst when it strays furthest" {
            set replacements {}
            foreach name $names {
                set away [expr {$name eq $worst ? 0.06 : 0.012}]
                lappend replacements $name [expr {[string match *_min_* $name] || [string match *_high* $name] ? 1.2 - $away : $away}]
            }
            figure $cell $measured $figure $replacements
        } 5.000
    }
}

# Use the slow supply, so a check written for 1.2 V shows up
puts "sizing.test: level limits at 1.08 V"
set vdd 1.08
foreach {cell prefix measured} [list C2 "" $typical C2A c2a- $c2a_typical] {
    foreach name [sizing::entry $cell low] {
        test $prefix$name-inside "$cell $name 1 mV under 10 % of the supply passes" {
            sizing::check $cell slow [dict replace $measured $name [expr {0.1 * $vdd - 0.001}]] $vdd
        } {}
        test $prefix$name-past "$cell $name 1 mV over 10 % of the supply fails" {
            set failures [sizing::check $cell slow [dict replace $measured $name [expr {0.1 * $vdd + 0.001}]] $vdd]
            list [llength $failures] [string match "slow $name is 0.109 V" [lindex $failures 0]]
        } {1 1}
    }
    foreach name [sizing::entry $cell high] {
        test $prefix$name-inside "$cell $name 1 mV over 90 % of the supply passes" {
            sizing::check $cell slow [dict replace $measured $name [expr {0.9 * $vdd + 0.001}]] $vdd
        } {}
        test $prefix$name-past "$cell $name 1 mV under 90 % of the supply fails" {
            set failures [sizing::check $cell slow [dict replace $measured $name [expr {0.9 * $vdd - 0.001}]] $vdd]
            list [llength $failures] [string match "slow $name is 0.971 V" [lindex $failures 0]]
        } {1 1}
    }
}

puts "sizing.test: width substitution"
set keep [case prefix.spice]
proc widths_of {text} {
    set result {}
    dict for {key entry} [sizing::device_lines $text KEEP] {
        set words [lindex $entry 1]
        lappend result [lindex $words 0] [lindex [lsearch -inline [lrange $words 6 end] w=*] 0]
    }
    return $result
}
test prefix-short {pK changes only pK, not pKQ or pKQB} {
    widths_of [sizing::substitute $keep KEEP {pK 0.50}]
} {XpK w=0.500u XpKQ w=0.15u XpKQB w=0.15u XnK w=0.3u XnKQ w=0.15u XnB w=0.2u XpQ w=0.9u XnQ w=0.55u}
test prefix-long {pKQ changes only pKQ, not pK or pKQB} {
    widths_of [sizing::substitute $keep KEEP {pKQ 0.50}]
} {XpK w=0.3u XpKQ w=0.500u XpKQB w=0.15u XnK w=0.3u XnKQ w=0.15u XnB w=0.2u XpQ w=0.9u XnQ w=0.55u}
test prefix-lengths {a substitution leaves the lengths and nets alone} {
    set line [lsearch -inline [split [sizing::substitute $keep KEEP {nKQ 0.70}] \n] XnKQ*]
} {XnKQ kn Q VSS VSS sg13_lv_nmos w=0.700u l=0.13u}
test unknown-device {a device that is not in the netlist fails} -body {
    sizing::substitute $keep KEEP {pKX 0.50}
} -returnCodes error -result {device pKX is not in the KEEP netlist}
test unknown-cell {a cell that is not in the netlist fails} -body {
    sizing::substitute $keep C2 {pK 0.50}
} -returnCodes error -result {no subcircuit C2 in the netlist}
test twice-device {a device written twice fails} -body {
    sizing::substitute [string map {XnB XnK} $keep] KEEP {nK 0.50}
} -returnCodes error -result {device nK appears twice in the KEEP netlist}
foreach {name device width verdict} {
    nmos-band   nK 0.70  pass
    nmos-past   nK 0.701 fail
    pmos-band   pK 1.00  pass
    pmos-past   pK 1.001 fail
    least       nK 0.15  pass
    under-least pK 0.149 fail
} {
    test width-$name "$device at $width um must $verdict" {
        set status [catch {sizing::substitute $keep KEEP [list $device $width]} message]
        expr {$verdict eq "pass" ? $status == 0 : [string match "width $width um of $device is outside*" $message]}
    } 1
}
test gate-widths {the gate widths on each input add up, after a substitution as well} {
    list [sizing::gate_widths $keep KEEP {A B}] [sizing::gate_widths [sizing::substitute $keep KEEP {pK 0.50}] KEEP {A B}]
} {{A 0.6 B 0.35} {A 0.8 B 0.35}}
test gate-none {an input that drives no gate fails} -body {
    sizing::gate_widths $keep KEEP {A RESET_B}
} -returnCodes error -result {input RESET_B drives no gate in the KEEP netlist}
test points-order {the points run through every width, the last group turning fastest} {
    sizing::points {n {nA} {0.5 0.6} k {pK nK} {0.15 0.2 0.3}}
} {{n 0.5 k 0.15} {n 0.5 k 0.2} {n 0.5 k 0.3} {n 0.6 k 0.15} {n 0.6 k 0.2} {n 0.6 k 0.3}}

puts "sizing.test: gate width bounds"
set bounds [sizing::entry C2 sweep bounds]
foreach {name a b inside} {
    at         1.40  1.40  1
    inside-a   1.399 1.36  1
    inside-b   1.36  1.399 1
    past-a     1.401 1.36  0
    past-b     1.36  1.401 0
    small      0.50  0.50  1
} {
    test bound-$name "C2 gate widths of $a and $b um are [expr {$inside ? {within} : {past}}] 1.40 um" {
        sizing::inside [dict create A $a B $b] $bounds
    } $inside
}

puts "sizing.test: choice of the best point"
proc row {name worst energy {status ok} {inside 1}} {
    return [dict create name $name worst $worst energy $energy status $status inside $inside]
}
test best-first {the first point is best when its slow worst edge is less} {
    sizing::rank [list [row p1 140.0 25.0] [row p2 150.0 20.0]]
} {p1 1 p2 2}
test best-second {the second point is best when its slow worst edge is less} {
    sizing::rank [list [row p1 150.0 20.0] [row p2 140.0 25.0]]
} {p2 1 p1 2}
test tie-first {a tie on the worst edge goes to the first point when its energy is less} {
    sizing::rank [list [row p1 140.0 20.0] [row p2 140.0 25.0]]
} {p1 1 p2 2}
test tie-second {a tie on the worst edge goes to the second point when its energy is less} {
    sizing::rank [list [row p1 140.0 25.0] [row p2 140.0 20.0]]
} {p2 1 p1 2}
test tie-printed {worst edges that print alike at 0.1 ps tie, so energy decides} {
    sizing::rank [list [row p1 140.04 25.0] [row p2 139.96 20.0] [row p3 140.16 10.0]]
} {p2 1 p1 2 p3 3}
test tie-both {points alike on both share the best rank} {
    sizing::rank [list [row p1 140.0 20.0] [row p2 140.0 20.0] [row p3 141.0 10.0]]
} {p1 1 p2 1 p3 3}
test failed-never {a failed point is never chosen, however fast} {
    sizing::rank [list [row p1 100.0 10.0 failed] [row p2 140.0 25.0]]
} {p2 1}
test bound-never {a point outside the bounds is never chosen, however fast} {
    sizing::rank [list [row p1 140.0 25.0] [row p2 100.0 10.0 ok 0]]
} {p1 1}
test none-chosen {no point is chosen when every one failed} {
    sizing::rank [list [row p1 100.0 10.0 failed] [row p2 140.0 25.0 failed 1]]
} {}

puts "sizing.test: spread of the kit-gate reference over all runs"
proc reference_row {typical slow} {
    return [dict create figures [dict create typ [dict create ref_worst [list $typical ps]] \
        slow [dict create ref_worst [list $slow ps]]]]
}
test spread-rising {values that rise from run to run give the first as least and the last as greatest} {
    sizing::spread [list [reference_row 160.0 240.0] [reference_row 170.0 250.0]] ref_worst
} {typ {ref_worst {160.0 170.0}} slow {ref_worst {240.0 250.0}}}
test spread-falling {values that fall from run to run give the last as least and the first as greatest} {
    sizing::spread [list [reference_row 170.0 250.0] [reference_row 160.0 240.0]] ref_worst
} {typ {ref_worst {160.0 170.0}} slow {ref_worst {240.0 250.0}}}
test spread-failed {a run without figures adds nothing to the spread} {
    sizing::spread [list [dict create status failed] [reference_row 160.0 240.0]] ref_worst
} {typ {ref_worst {160.0 160.0}} slow {ref_worst {240.0 240.0}}}

# Read a wrdata file into one list per column
proc waveforms {path} {
    set lines [split [string trim [ngspice::slurp $path]] \n]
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

# Find the first crossing of a level after a given time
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

# Give the time between an input crossing and an output crossing
proc interval {waves from from_edge to to_edge level after} {
    set time [dict get $waves time]
    set start [crossing $time [dict get $waves $from] $level $from_edge $after]
    set end [crossing $time [dict get $waves $to] $level $to_edge $after]
    return [expr {$end - $start}]
}

# Integrate a waveform between two times by trapezoids, the ends interpolated
proc integral {waves name from to} {
    set sum 0.0
    foreach x [dict get $waves time] y [dict get $waves $name] {
        if {[info exists last_x] && $x > $from && $last_x < $to} {
            set left [expr {max($last_x, $from)}]
            set right [expr {min($x, $to)}]
            set slope [expr {($y - $last_y) / ($x - $last_x)}]
            set y_left [expr {$last_y + $slope * ($left - $last_x)}]
            set y_right [expr {$last_y + $slope * ($right - $last_x)}]
            set sum [expr {$sum + 0.5 * ($y_left + $y_right) * ($right - $left)}]
        }
        set last_x $x
        set last_y $y
    }
    return $sum
}

# Give the furthest a waveform strays from a rail between two times
proc furthest {waves name rail from to} {
    set far ""
    foreach x [dict get $waves time] y [dict get $waves $name] {
        if {$x >= $from && $x <= $to} {
            set away [expr {$rail == 0 ? $y : $rail - $y}]
            if {$far eq "" || $away > $far} {
                set far $away
            }
        }
    }
    if {$far eq ""} {
        error "no $name samples between $from and $to"
    }
    return $far
}

# Compare a reported figure with its second method
proc compare {value reference {limit ""}} {
    global tolerance
    if {$limit eq ""} {
        set limit $tolerance
    }
    if {abs($value - $reference) <= $limit * abs($reference)} {
        return "within [format %g [expr {$limit * 100}]] %"
    }
    return [format "%.4g against %.4g, %.1f %% apart" $value $reference \
        [expr {100.0 * ($value - $reference) / $reference}]]
}

# Run the bench at the typical corner, with the written load and with the load doubled
proc typical_runs {cell} {
    global root scratch
    lassign [lrange [sizing::corners] 0 3] corner process supply temp
    set build [file join $scratch typical $cell]
    set netlist [sizing::write_netlist $cell $build]
    set runs [dict create netlist $netlist]
    dict set runs measured [sizing::run_corner $cell $build $corner $process $supply $temp $netlist]
    dict set runs waves [waveforms [file join $build sizing $cell $corner [string tolower $cell]_sizing.data]]

    set bench [ngspice::slurp [sizing::deck $cell]]
    if {[string first ".param slew=80p load=5f" $bench] < 0} {
        error "no load parameter of 5 fF in the $cell bench"
    }
    set decks [file join $build decks]
    file mkdir $decks
    set deck [file join $decks [file tail [sizing::deck $cell]]]
    set channel [open $deck w]
    puts -nonewline $channel [string map {"load=5f" "load=10f"} $bench]
    close $channel
    set folder [file join $build load10]
    sizing::prepare $folder $deck $cell $corner $process $supply $temp $netlist
    dict set runs doubled [sizing::parse $cell [ngspice::simulate $folder $deck]]
    return $runs
}

puts "sizing.test: typical corner against a second method"
lassign [lrange [sizing::corners] 0 3] typical_corner - supply -
foreach cell {C2 C2A} {
    puts "sizing.test: running $cell at the typical corner"
    try {
        set runs($cell) [typical_runs $cell]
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

# Give one figure of the typical runs in its unit
proc reported {cell name {run measured}} {
    global supply
    return [lindex [dict get [sizing::figures $cell [typical $cell $run] $supply] $name] 0]
}

set half [expr {$supply / 2}]
foreach {cell name input edge output after} {
    C2  tp_rise_b      v(b) rise v(q)  3.9e-9
    C2  tp_fall_b      v(b) fall v(q)  7.9e-9
    C2  tp_rise_a      v(a) rise v(q)  11.9e-9
    C2  tp_fall_a      v(a) fall v(q)  15.9e-9
    C2  ref_tp_rise_b  v(b) rise v(qr) 3.9e-9
    C2  ref_tp_fall_b  v(b) fall v(qr) 7.9e-9
    C2  ref_tp_rise_a  v(a) rise v(qr) 11.9e-9
    C2  ref_tp_fall_a  v(a) fall v(qr) 15.9e-9
    C2A tp_rise_p      v(p) rise v(q)  2.9e-9
    C2A tp_fall_p_low  v(a) fall v(q)  6.9e-9
    C2A tp_rise_a      v(a) rise v(q)  10.9e-9
    C2A tp_fall_p_high v(a) fall v(q)  12.9e-9
} {
    test $cell-delay-$name "$cell $name matches its edge in the waveforms" {
        compare [typical $cell measured $name] [interval [typical $cell waves] $input $edge $output $edge $half $after]
    } "within 0.1 %"
}
test delay-edge {the falling B to Q delay is outside the tolerance of tp_rise_b} {
    string match "within*" [compare [typical C2 measured tp_rise_b] [interval [typical C2 waves] v(b) fall v(q) fall $half 7.9e-9]]
} 0
test delay-reference {the cell's own Q is outside the tolerance of ref_tp_rise_b} {
    string match "within*" [compare [typical C2 measured ref_tp_rise_b] [interval [typical C2 waves] v(b) rise v(q) rise $half 3.9e-9]]
} 0
test c2a-delay-edge {the A fall to Q with P high is outside the tolerance of tp_rise_a} {
    string match "within*" [compare [typical C2A measured tp_rise_a] [interval [typical C2A waves] v(a) fall v(q) fall $half 12.9e-9]]
} 0

# Energy drawn from a supply over the larger of two cycles, in fJ
proc cycle_energy {cell supply_current windows} {
    global supply
    set energies {}
    foreach {from to} $windows {
        lappend energies [expr {-$supply * [integral [typical $cell waves] $supply_current $from $to] * 1e15}]
    }
    return [tcl::mathfunc::max {*}$energies]
}
set c2_cycles {1.9e-9 9.9e-9 9.9e-9 17.9e-9}
set c2a_cycles {0.9e-9 8.9e-9 8.9e-9 16.9e-9}
test energy {C2 e_cycle matches the supply current integrated from the waveforms} {
    compare [reported C2 e_cycle] [cycle_energy C2 i(vdd) $c2_cycles]
} "within 0.1 %"
test energy-reference {C2 ref_e_cycle matches the reference's own supply current} {
    compare [reported C2 ref_e_cycle] [cycle_energy C2 i(vddr) $c2_cycles]
} "within 0.1 %"
test energy-reference-sense {the cell's supply is outside the tolerance of ref_e_cycle} {
    string match "within*" [compare [reported C2 ref_e_cycle] [cycle_energy C2 i(vdd) $c2_cycles]]
} 0
test energy-half {the rising half of each cycle alone is outside the tolerance of e_cycle} {
    string match "within*" [compare [reported C2 e_cycle] [cycle_energy C2 i(vdd) {1.9e-9 5.9e-9 9.9e-9 13.9e-9}]]
} 0
test c2a-energy {C2A e_cycle matches the supply current integrated from the waveforms} {
    compare [reported C2A e_cycle] [cycle_energy C2A i(vdd) $c2a_cycles]
} "within 0.1 %"

# A cycle charges the load once from the supply, so 5 fF more adds C V^2 to it. Short-circuit
# current grows with the slower Q as well, and the step came out 3.9 to 4.3 % above C V^2 at the
# typical corner, so the tolerance here is 8 %.
set added [expr {5e-15 * $supply * $supply * 1e15}]
foreach {cell name} {C2 e_cycle C2 ref_e_cycle C2A e_cycle} {
    test $cell-load-$name "$cell $name grows by 5 fF times the supply squared with 5 fF more load" {
        compare [expr {[reported $cell $name doubled] - [reported $cell $name]}] $added 0.08
    } "within 8 %"
}
test load-sense {twice C V^2 is outside the tolerance of the load step} {
    string match "within*" [compare [expr {[reported C2 e_cycle doubled] - [reported C2 e_cycle]}] [expr {2 * $added}] 0.08]
} 0

# Check the excursion of QN against its extremes in the waveforms
proc excursion {cell windows} {
    global supply
    set worst 0
    foreach {rail from to} $windows {
        set worst [expr {max($worst, [furthest [typical $cell waves] v(x1.qn) [expr {$rail * $supply}] $from $to])}]
    }
    return [expr {100.0 * $worst / $supply}]
}
test excursion {C2 qn_excursion matches the furthest QN strays toward the other rail in the waveforms} {
    compare [reported C2 qn_excursion] [excursion C2 {1 2e-9 3e-9 0 6e-9 7e-9 1 10e-9 11e-9 0 14e-9 15e-9}]
} "within 0.1 %"
test excursion-sense {a window on a switching edge is outside the tolerance of qn_excursion} {
    string match "within*" [compare [reported C2 qn_excursion] [excursion C2 {1 2e-9 3e-9 0 6e-9 7e-9 1 8e-9 9e-9 0 14e-9 15e-9}]]
} 0
test c2a-excursion {C2A qn_excursion matches the furthest QN strays toward the other rail in the waveforms} {
    compare [reported C2A qn_excursion] [excursion C2A {1 1e-9 2e-9 0 5e-9 6e-9 1 9e-9 10e-9 1 15e-9 16e-9}]
} "within 0.1 %"

puts "sizing.test: one-point sweep against the single run"
# Sweep C2A at the widths written in its netlist, so the sweep must give the single run's figures
proc netlist_width {text cell device} {
    set words [lindex [dict get [sizing::device_lines $text $cell] x[string tolower $device]] 1]
    if {![regexp {^w=([0-9.]+)u$} [lsearch -inline [lrange $words 6 end] w=*] -> width]} {
        error "no width of $device in the $cell netlist"
    }
    return $width
}
try {
    set text [ngspice::slurp [typical C2A netlist]]
    set groups {}
    foreach {group devices widths} [sizing::entry C2A sweep groups] {
        lappend groups $group $devices [list [netlist_width $text C2A [lindex $devices 0]]]
    }
    dict set sizing::tables C2A sweep groups $groups
    set build [file join $scratch one_point]
    set one_point [sizing::sweep C2A $build [typical C2A netlist] [sizing::corners] 2]
} on error message {
    set one_point [list error $message]
} finally {
    sizing::load C2A
}
test one-point {the one-point sweep passes and gives the single run's figures at the typical corner} {
    if {[lindex $one_point 0] eq "error"} {
        error "one-point sweep failed: [lindex $one_point 1]"
    }
    lassign $one_point rows failed_runs
    set row [lindex $rows 0]
    set result [list [llength $rows] $failed_runs [dict get $row status]]
    foreach name {tp_worst e_cycle qn_excursion qn_kept} {
        lappend result [compare [lindex [dict get $row figures $typical_corner $name] 0] [reported C2A $name] 0.001]
    }
    set result
} {1 0 ok {within 0.1 %} {within 0.1 %} {within 0.1 %} {within 0.1 %}}
cleanupTests
