package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ngspice measure search jobs describe pool liberty libparse verilog} {
    source [file join $root char $part.tcl]
}
set cases [file join $root tests cases char]
set scratch [file join $root build tests char]
file mkdir $scratch

# Read a case file
proc case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Run a deck of ideal sources through the pool and give its output
proc simulate {name lines} {
    global scratch
    set text "* $name\nvin in 0 pwl(0 0 1n 0 1.1n 1.2 5n 1.2)\nvout out 0 pwl(0 1.2 1.2n 1.2 1.3n 0 5n 0)\n"
    append text "vup up 0 pwl(0 0 1.5n 0 1.7n 1.2 5n 1.2)\nr1 in 0 1k\nr2 out 0 1k\nr3 up 0 1k\n"
    append text ".control\nset num_threads=1\ntran 1p 3n\n[join $lines \n]\n"
    append text "echo \"$ngspice::marker\"\nquit\n.endc\n.end\n"
    set ::output ""
    pool::submit [file join $scratch $name] $text [list set ::output]
    pool::wait
    return $::output
}

puts "char.test: threshold crossings in ngspice"
test delay-fall {a rising input to a falling output at 50%} -body {
    set output [simulate delay_fall [list [measure::delay d in rise out fall 1.2 0]]]
    format %.1f [expr {[dict get [ngspice::parse $output d] d] * 1e12}]
} -result 200.0
test delay-swapped {the output edge swapped fails} -body {
    set output [simulate delay_swapped [list [measure::delay d in rise out rise 1.2 0]]]
    ngspice::parse $output d
} -returnCodes error -result {ngspice: measure d failed}
test slew-rise {20 to 80% of a rising edge} -body {
    set output [simulate slew_rise [list [measure::slew s up rise 1.2 0]]]
    format %.1f [expr {[dict get [ngspice::parse $output s] s] * 1e12}]
} -result 120.0
test slew-fall {20 to 80% of a falling edge} -body {
    set output [simulate slew_fall [list [measure::slew s out fall 1.2 0]]]
    format %.1f [expr {[dict get [ngspice::parse $output s] s] * 1e12}]
} -result 60.0
test slew-swapped {a falling slew asked of a rising edge fails} -body {
    set output [simulate slew_swapped [list [measure::slew s up fall 1.2 0]]]
    ngspice::parse $output s
} -returnCodes error -result {ngspice: measure s failed}
test edge-name {an edge that is neither rise nor fall is refused} -body {
    measure::delay d in up out fall 1.2 0
} -returnCodes error -result {measure: edge 'up' is neither rise nor fall}

puts "char.test: ngspice output"
test parse-good {both measures are read} -body {
    dict get [ngspice::parse [case good.out] {d_0_0 s_0_0}] d_0_0
} -result 1.471000e-10
test parse-failed {a failed measure fails with its name} -body {
    ngspice::parse [case measure_failed.out] {d_0_0 s_0_0}
} -returnCodes error -result {ngspice: measure d_0_0 failed}
test parse-missing {a missing measure fails} -body {
    ngspice::parse [case measure_missing.out] {d_0_0 s_0_0}
} -returnCodes error -result {ngspice: no result for measure d_0_0}
test parse-optional {a missing measure that may fail is left out} -body {
    dict keys [ngspice::parse [case measure_failed.out] {d_0_0 s_0_0} {d_0_0}]
} -result s_0_0
test parse-garbled {a garbled number fails} -body {
    ngspice::parse [case garbled.out] {d_0_0 s_0_0}
} -returnCodes error -match glob -result {ngspice: cannot read line 2:*}
test parse-truncated {output without the end marker fails} -body {
    ngspice::parse [case truncated.out] {d_0_0 s_0_0}
} -returnCodes error -match glob -result {*cut short}
test parse-kit {an error loading the models fails} -body {
    ngspice::parse [case kit_error.out] {d_0_0 s_0_0}
} -returnCodes error -match glob -result {ngspice: error at line 1:*}

puts "char.test: side states"
test slowest-first {the slower state first} -body {
    measure::slowest {{A 1} 0.30 {A 0} 0.20}
} -result {{A 1} 0.30}
test slowest-second {the slower state second} -body {
    measure::slowest {{A 1} 0.20 {A 0} 0.30}
} -result {{A 0} 0.30}
test slowest-empty {no state fails} -body {
    measure::slowest {}
} -returnCodes error -result {measure: no side state to pick from}
test slowest-garbled {a state without a number fails} -body {
    measure::slowest {{A 1} 0.20 {A 0} {}}
} -returnCodes error -match glob -result {*has no number*}

puts "char.test: tables"
# Give run results for a whole table, leaving one figure out
proc table_results {{left_out ""}} {
    set results {}
    set windows {}
    foreach i {0 1 2 3 4} {
        foreach j {0 1 2 3 4} {
            foreach name {d s e l c} value {1e-10 4e-11 -2e-14 -1e-10 -3e-15} {
                if {"${name}_${i}_$j" ne $left_out} {
                    dict set results ${name}_${i}_$j $value
                }
            }
            dict set windows ${i}_$j 1e-9
        }
    }
    return [list $results $windows]
}
test table-whole {every point is taken, energy less the load's charge on a rise} -body {
    lassign [table_results] results windows
    set figures [jobs::table_figures $results $windows 1.2 rise]
    set point [dict get $figures 4_4]
    list [format %.3f [dict get $point delay]] [format %.5f [dict get $point energy]] \
        [format %.4f [dict get $point charge]]
} -result {0.100 -0.12000 0.0030}
test table-fall {no load charge is taken off a falling edge} -body {
    lassign [table_results] results windows
    format %.5f [dict get [jobs::table_figures $results $windows 1.2 fall] 0_0 energy]
} -result 0.02400
test table-missing {a table with a missing point fails} -body {
    lassign [table_results s_2_3] results windows
    jobs::table_figures $results $windows 1.2 rise
} -returnCodes error -result {jobs: the table has no point s at slew 0.25, load 0.04}

puts "char.test: searches"
# Run a search against a threshold, counting runs
proc run_search {search threshold} {
    set runs 0
    while {[llength [set probes [search::probes $search]]] > 0} {
        incr runs
        set search [search::update $search [lmap probe $probes {expr {$probe >= $threshold}}]]
    }
    return [list [search::result $search] $runs]
}
test search-converges {the result is the least working value within the resolution} -body {
    lassign [run_search [search::new -0.5 1.0 2 10] 0.3] result runs
    list [expr {$result >= 0.3 && $result - 0.3 < 1.5 / 1024 + 1e-12}] $runs
} -result {1 11}
test search-widens {a threshold past the bracket is found by widening} -body {
    lassign [run_search [search::new -0.5 1.0 2 10] 1.6] result runs
    list [expr {$result >= 1.6 && $result - 1.6 < 3.0 / 1024 + 1e-12}] $runs
} -result {1 12}
test search-no-bracket {a search out of widenings without a bracket fails} -body {
    run_search [search::new -0.5 1.0 2 10] 20.0
} -returnCodes error -match glob -result {search: no bracket between -2.75 and 3.25*}
test search-works-everywhere {a search that works at both ends fails} -body {
    run_search [search::new 0.001 1.0 0 10] -1.0
} -returnCodes error -match glob -result {search: no bracket between 0.001 and 1.0: the run works at 0.001*}
test search-count {outcomes of the wrong count fail} -body {
    search::update [search::new 0 1] {1}
} -returnCodes error -result {search: 2 outcomes wanted, 1 given}
test search-range {an empty bracket is refused} -body {
    search::new 1.0 1.0
} -returnCodes error -result {search: bracket {1.0 1.0} is not a range}

puts "char.test: race and pulse judgement"
# Give race results for one recovery and one removal probe
proc race_results {delay end peak} {
    return [dict create t_recovery_0_0_0 $delay e_recovery_0_0_0 $end m_recovery_0_0_0 $end \
        e_removal_0_0_0 $end m_removal_0_0_0 $peak t_removal_0_0_0 1]
}
set probes {0_0 {recovery 0.1 removal -0.1}}
test recovery-inside {a push-out just under 1% works} -body {
    dict get [jobs::race_outcomes [race_results 1.0099e-10 1.2 0.0] $probes {0_0 1e-10} 1.2] 0_0 recovery
} -result 1
test recovery-past {a push-out just over 1% fails} -body {
    dict get [jobs::race_outcomes [race_results 1.0101e-10 1.2 0.0] $probes {0_0 1e-10} 1.2] 0_0 recovery
} -result 0
test recovery-low {an output that ends below 90% fails} -body {
    dict get [jobs::race_outcomes [race_results 1.0e-10 1.07 0.0] $probes {0_0 1e-10} 1.2] 0_0 recovery
} -result 0
test removal-inside {a glitch just under 10% works} -body {
    set results [race_results 1e-10 1.2 0.119]
    dict set results e_removal_0_0_0 0.0
    dict get [jobs::race_outcomes $results $probes {0_0 1e-10} 1.2] 0_0 removal
} -result 1
test removal-past {a glitch just over 10% fails} -body {
    set results [race_results 1e-10 1.2 0.121]
    dict set results e_removal_0_0_0 0.0
    dict get [jobs::race_outcomes $results $probes {0_0 1e-10} 1.2] 0_0 removal
} -result 0
test pulse-cleared {a pulse that leaves both states just under 10% works, one just over fails} -body {
    set pulse {pin RESET_B output Q states {{A 1 B 0 RESET_B 1 Q 1} {A 0 B 1 RESET_B 1 Q 1}}}
    set results {e_0_0_0 0.119 e_0_0_1 0.0 e_0_1_0 0.0 e_0_1_1 0.121}
    jobs::pulse_outcomes {} $pulse $results {0 {0.05 0.06}} 1.2
} -result {0 {1 0}}
test larger-over-loads {each point keeps its larger figure over the loads, in either order} -body {
    list [jobs::larger_over_loads {0_1_0 0.10 0_1_1 0.15 1_1_0 0.30 1_1_1 0.20}] \
        [jobs::larger_over_loads {0_1_1 0.15 0_1_0 0.10 1_1_1 0.20 1_1_0 0.30}] \
        [jobs::larger_over_loads {0_0 0.13 0_1 0.12 1_0 0.50 1_1 0.54}]
} -result {{0_1 0.15 1_1 0.30} {0_1 0.15 1_1 0.30} {0 0.13 1 0.54}}
test larger-over-loads-index {a point without a load index fails} -body {
    jobs::larger_over_loads {0 0.13}
} -returnCodes error -result {constraint point "0" with figure "0.13" has no load index or no number}
test larger-over-loads-garbled {a figure that is not a number fails} -body {
    jobs::larger_over_loads {0_0 0.13 0_1 late}
} -returnCodes error -result {constraint point "0_1" with figure "late" has no load index or no number}
# Give the Q load and the stop time of each tran in a constraint deck
proc loads_and_stops {deck} {
    set found {}
    foreach line [split $deck \n] {
        if {[regexp {^alter cload_q = (\S+)$} $line -> load]} {
            lappend found $load
        } elseif {[regexp {^tran \S+ (\S+) } $line -> stop]} {
            lappend found $stop
        }
    }
    return $found
}
set constraint_cell {name C2 inputs {A B RESET_B} outputs {Q} inner {}}
set constraint_corner {section mos_tt temp 25 vdd 1.2}
set constraint_netlist [file join $root tests fixtures char_check C2.spice]
test header-file {a corner that names a header file takes its models and temperature from it} -body {
    set lines [split [ngspice::header T {vdd 1.2 header /models/corner.spice} $constraint_netlist C2] \n]
    list [lindex $lines 1] [llength [lsearch -all -regexp $lines {^\.(lib|temp)}]]
} -result {{.include /models/corner.spice} 0}
test header-kit {a corner without a header file names the kit's section and its temperature} -body {
    lrange [split [ngspice::header T $constraint_corner $constraint_netlist C2] \n] 1 2
} -result {{.lib cornerMOSlv.lib mos_tt} {.temp 25}}

# The release is centred at 0.4 ns + 16.7 ps and its 33.3 ps ramp ends at 0.45 ns. A run then settles
# 0.5 ns + 6 x (0.04 ns + 5.5 ns/pF x load): 0.773 ns at 1 fF and 4.04 ns at 100 fF.
test race-loads {a race point runs at its own load and settles for that load after its last ramp} -body {
    set race {constrained RESET_B related A output Q start {A 1 B 1 RESET_B 0 Q 0}}
    lassign [jobs::race_step $constraint_corner $constraint_netlist $constraint_cell $race \
        {0_0_0 {reference 0} 0_0_1 {reference 0}}] deck
    loads_and_stops $deck
} -result {1e-15 1.223e-09 1e-13 4.49e-09}

# A 100 ps pulse from 0.4167 ns ends its second ramp at 0.55 ns, and settles 4.04 ns at 100 fF
test pulse-loads {a pulse point runs at its own load and settles for that load after its second ramp} -body {
    set pulse {pin RESET_B output Q states {{A 1 B 0 RESET_B 1 Q 1}}}
    lassign [jobs::pulse_step $constraint_corner $constraint_netlist $constraint_cell $pulse {0_1 0.1}] deck
    loads_and_stops $deck
} -result {1e-13 4.59e-09}
test pulse-short {a pulse shorter than its ramps is cut at the meeting point} -body {
    jobs::pulse_pwl 1 1.2 1e-9 1.02e-9 0.1e-9
} -result {0 1.2 9.5e-10 1.2 1.01e-09 0.48 1.07e-09 1.2 1 1.2}

puts "char.test: quiet edges and leakage"
set cell {name T inputs {A} outputs {Q}}
test quiet-moves {an output that moves just past 10% fails} -body {
    set results {e1_0_0 -1e-16 e2_0_0 1e-16 c1_0_0 -2e-15 c2_0_0 2e-15 l_0_0 0 hi_q_0_0 0.121 lo_q_0_0 0}
    set jobs::slews {0.02}
    try {
        jobs::quiet_figures $cell $results {0_0 {rise 1e-9 1e-9}} {{A 0 Q 0}} 1.2
    } finally {
        set jobs::slews {0.02 0.08 0.25 0.6 1.5}
    }
} -returnCodes error -match glob -result {jobs: Q reaches 0.121 V from state {A 0 Q 0}*}
test leakage-sum {an input held high adds its own source's power} -body {
    set results {i_vdd_0 -100e-12 i_a_0 -20e-12 v_q_0 0.0}
    format %.1f [lindex [jobs::leakage_figures $cell $results {{A 1 Q 0}} 1.2] 1]
} -result 144.0
test leakage-lost {a state the cell does not hold fails} -body {
    set results {i_vdd_0 -100e-12 i_a_0 -20e-12 v_q_0 0.5}
    jobs::leakage_figures $cell $results {{A 1 Q 0}} 1.2
} -returnCodes error -match glob -result {jobs: Q is 0.5 V in state {A 1 Q 0}*}

puts "char.test: corners"
test corners-locked {the locked limits give both corners with their model sections} -body {
    set corners [ngspice::corners [file join $root signoff ihp_async.limits.toml]]
    list [dict keys $corners] [dict get $corners slow_1p08V_125C section] [dict get $corners slow_1p08V_125C vdd]
} -result {{typ_1p20V_25C slow_1p08V_125C} mos_ss 1.08}
test corners-garbled {a garbled line fails} -body {
    ngspice::corners [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {ngspice: cannot read line 6 *}
test corners-key {a corner without its supply fails} -body {
    ngspice::corners [file join $cases limits_no_vdd.toml]
} -returnCodes error -match glob -result {*has no vdd}
test corners-vdd-word {a supply that is not a number fails, the temperature being one} -body {
    ngspice::corners [file join $cases limits_vdd_word.toml]
} -returnCodes error -result {ngspice: corner typ_1p20V_25C has a supply or temperature that is not a number}
test corners-temp-word {a temperature that is not a number fails, the supply being one} -body {
    ngspice::corners [file join $cases limits_temp_word.toml]
} -returnCodes error -result {ngspice: corner typ_1p20V_25C has a supply or temperature that is not a number}
test corners-process {an unknown process fails} -body {
    ngspice::corners [file join $cases limits_process.toml]
} -returnCodes error -match glob -result {*unknown process 'nokit_tt'}
test corners-missing {a missing file fails} -body {
    ngspice::corners [file join $cases none.toml]
} -returnCodes error -match glob -result {ngspice: no limits file at *}

puts "char.test: descriptions"
test describe-c2 {the C2 description loads} -body {
    set cell [describe::load $root C2]
    list [llength [dict get $cell arcs]] [llength [dict get $cell races]] [llength [dict get $cell leakage]]
} -result {4 2 10}
test describe-state {a state without every pin fails} -body {
    set describe::cell {name T inputs {A B} outputs {Q}}
    describe::state {A 1 Q 0}
} -returnCodes error -result {describe: state {A 1 Q 0} has no value for B}
test describe-value {a state value other than 0 or 1 fails} -body {
    set describe::cell {name T inputs {A B} outputs {Q}}
    describe::state {A 1 B x Q 0}
} -returnCodes error -result {describe: state {A 1 B x Q 0} gives B neither 0 nor 1}
test describe-extra {a state naming another pin fails} -body {
    set describe::cell {name T inputs {A B} outputs {Q}}
    describe::state {A 1 B 0 Q 0 C 1}
} -returnCodes error -match glob -result {*names a pin the cell does not have}

test describe-race {a race that starts with the release already high fails} -body {
    set describe::cell {name T inputs {A R} outputs {Q} arcs {} races {} pulses {} quiet {} leakage {}}
    dict set describe::cell races [list {constrained R related A start {A 1 R 1 Q 0} output Q}]
    describe::check
} -returnCodes error -result {describe: race R A must start with R low, A high and Q low}
test describe-pulse {a pulse from a state with the output low fails} -body {
    set describe::cell {name T inputs {A R} outputs {Q} arcs {} races {} quiet {} leakage {}}
    dict set describe::cell pulses [list {pin R output Q states {{A 1 R 1 Q 0}}}]
    describe::check
} -returnCodes error -result {describe: pulse R must start from states with R and Q high}

test describe-mutex2 {the MUTEX2 description loads with its latch nodes} -body {
    set cell [describe::load $root MUTEX2]
    list [llength [dict get $cell arcs]] [dict get $cell inner] [dict get $cell statetable node]
} -result {6 {FB1 !G1 FB2 !G2} {IG1 IG2}}
test describe-inner-pin {an inner node that follows no pin fails} -body {
    set describe::cell {name T inputs {A} outputs {Q} arcs {} races {} pulses {} quiet {} leakage {} inner {N !B}}
    describe::check
} -returnCodes error -result {describe: inner node N of T follows "!B", which is not a pin or its inverse}
test describe-inner-garbled {an inner node that follows a doubled inverse fails} -body {
    set describe::cell {name T inputs {A} outputs {Q} arcs {} races {} pulses {} quiet {} leakage {} inner {N !!Q}}
    describe::check
} -returnCodes error -result {describe: inner node N of T follows "!!Q", which is not a pin or its inverse}
test describe-inner-odd {inner nodes without their pins fail} -body {
    set describe::cell {name T inputs {A} outputs {Q} arcs {} races {} pulses {} quiet {} leakage {} inner {N}}
    describe::check
} -returnCodes error -result {describe: inner nodes of T are not pairs of a node and a pin}
test jobs-inner {inner nodes take the level of their pin or its inverse} -body {
    set cell {inner {FB1 !G1 FB2 G2}}
    list [jobs::inner_levels $cell {R1 1 G1 1 G2 0}] [jobs::inner_levels $cell {R1 0 G1 0 G2 1}]
} -result {{fb1 0 fb2 0} {fb1 1 fb2 1}}
test jobs-inner-pulls {each inner node gets a pull at its hierarchical name} -body {
    set cell {inputs {R} outputs {G} inner {FB !G}}
    set lines [split [jobs::sources $cell {R 1 G 1} 1.2] \n]
    list [lsearch -inline -glob $lines bpull_fb*] [lsearch -inline -glob $lines vset_fb*]
} -result {{bpull_fb xdut.fb 0 i=v(pull_fb)*(v(xdut.fb)-v(set_fb))} {vset_fb set_fb 0 0}}

puts "char.test: Liberty"
test liberty-size {a table of the wrong size fails} -body {
    liberty::table 0 cell_rise delay_2x2 {1 2 3} {0.1 0.2} {0.001 0.002}
} -returnCodes error -result {liberty: cell_rise has 3 values where 2 x 2 belong}
test liberty-number {a value that is not a number fails} -body {
    liberty::number 1.2.3
} -returnCodes error -result {liberty: "1.2.3" is not a number}
test liberty-area {the area comes from the committed LEF} -body {
    liberty::area [file join $root views lef C2.lef]
} -result 32.6592
test liberty-area-size {a LEF without SIZE fails} -body {
    set path [file join $scratch no_size.lef]
    set channel [open $path w]
    puts $channel "MACRO C2\n  CLASS BLOCK ;\n  ORIGIN 0 0 ;\nEND C2"
    close $channel
    liberty::area $path
} -returnCodes error -match glob -result {liberty: no SIZE in *no_size.lef}
proc one_dimensional {values} {
    set text "library (t) \{ cell (X) \{ pin (Y) \{ rise_power (p) \{ index_1 (\"0.02, 0.08\"); values ($values); \} \} \} \}"
    return [libparse::one [libparse::one [libparse::one [libparse::parse $text] cell X] pin Y] rise_power]
}
test value-one-index {a one-dimensional table gives the value at its index point} -body {
    libparse::value [one_dimensional {"1.5, 2.5"}] rise 0.08
} -result 2.5
test value-one-misfit {a one-dimensional table with more values than index points fails} -body {
    libparse::value [one_dimensional {"1.5, 2.5, 3.5"}] rise 0.08
} -returnCodes error -result {rise has values that do not fit its index}
test value-one-rows {a one-dimensional lookup in a table of two rows fails} -body {
    libparse::value [one_dimensional {"1.5, 2.5", "3.5, 4.5"}] rise 0.08
} -returnCodes error -result {rise has values that do not fit its index}
test liberty-read {a written table reads back} -body {
    set text "library (t) \{\n  cell (X) \{\n[liberty::table 4 cell_rise delay_2x2 {1 2 3 4} {0.1 0.2} {0.001 0.002}]\n  \}\n\}\n"
    set table [libparse::one [libparse::one [libparse::parse $text] cell X] cell_rise]
    list [libparse::table $table] [libparse::index $table 2]
} -result {{{1 2} {3 4}} {0.001 0.002}}
test libparse-garbled {an unclosed group fails} -body {
    libparse::parse "library (t) \{\n  cell (X) \{\n    area : 1;\n"
} -returnCodes error -match glob -result {libparse: * ends inside group cell (X)}
test libparse-trailing {a group after the library group fails} -body {
    libparse::parse "library (t) \{ cell (X) \{ area : 1; \} \}\ncell (Y) \{ area : 2; \}\n"
} -returnCodes error -result {libparse: Liberty text has text after its library group}
test libparse-value {a table entry that is not a number fails} -body {
    set text "library (t) \{ cell (X) \{ cell_rise (d) \{ values (\"1, x\"); \} \} \}"
    libparse::table [libparse::one [libparse::one [libparse::parse $text] cell X] cell_rise]
} -returnCodes error -result {libparse: table cell_rise holds "x", which is not a number}

puts "char.test: Verilog delays"
test verilog-edge {an arc with only a rising delay gives one delay} -body {
    set text "library (t) \{ cell (X) \{ pin (Y) \{ direction : output; timing () \{ related_pin : \"A\";\
        [liberty::table 0 cell_rise d {1 2 3 4} {0.02 0.08} {0.001 0.005}] \} \} \} \}"
    lindex [split [verilog::specify [libparse::one [libparse::parse $text] cell X]] \n] 1
} -result {        (A => Y) = 4;}
test verilog-point {the delay is the entry at 80 ps and 5 fF} -body {
    set text "library (t) \{ cell (X) \{ pin (Y) \{ direction : output; timing () \{ related_pin : \"A\";\
        [liberty::table 0 cell_rise d {1 2 3 4} {0.02 0.08} {0.001 0.005}]\
        [liberty::table 0 cell_fall d {5 6 7 8} {0.02 0.08} {0.001 0.005}] \} \} \} \}"
    lindex [split [verilog::specify [libparse::one [libparse::parse $text] cell X]] \n] 1
} -result {        (A => Y) = (4, 8);}

test verilog-when {an arc with a when condition gives a conditional path} -body {
    set text "library (t) \{ cell (X) \{ pin (Y) \{ direction : output; timing () \{ related_pin : \"A\"; when : \"!B&C\";\
        [liberty::table 0 cell_rise d {1 2 3 4} {0.02 0.08} {0.001 0.005}] \} \} \} \}"
    lindex [split [verilog::specify [libparse::one [libparse::parse $text] cell X]] \n] 1
} -result {        if (!B && C) (A => Y) = 4;}
test verilog-when-apart {the same pins under two conditions keep two paths} -body {
    set text "library (t) \{ cell (X) \{ pin (Y) \{ direction : output;\
        timing () \{ related_pin : \"A\"; when : \"!B\"; [liberty::table 0 cell_rise d {1 2 3 4} {0.02 0.08} {0.001 0.005}] \}\
        timing () \{ related_pin : \"A\"; when : \"B\"; [liberty::table 0 cell_fall d {5 6 7 8} {0.02 0.08} {0.001 0.005}] \} \} \} \}"
    lrange [split [verilog::specify [libparse::one [libparse::parse $text] cell X]] \n] 1 2
} -result {{        if (!B) (A => Y) = 4;} {        if (B) (A => Y) = 8;}}
test verilog-when-garbled {a condition that is no product or sum of pins fails} -body {
    verilog::condition "B&(C"
} -returnCodes error -result {verilog: when condition "B&(C" is not a plain product or sum of pins}

puts "char.test: printed bench figures and Liberty lookups"
test printed-good {each named figure is read once, other lines left alone} -body {
    ngspice::printed "run 3 of 51\ntau_ps = 45.8\nother = x\nbalance_fs = -9.47e+01\n" {tau_ps balance_fs}
} -result {tau_ps 45.8 balance_fs -9.47e+01}
test printed-twice {a figure printed twice fails with both lines} -body {
    ngspice::printed "tau_ps = 45.8\ntau_ps = 46.0\n" {tau_ps}
} -returnCodes error -result {gives tau_ps twice, on lines 1 and 2}
test printed-garbled {a garbled figure fails} -body {
    ngspice::printed "tau_ps = 4.5.8\n" {tau_ps}
} -returnCodes error -result {line 1 gives tau_ps as "4.5.8", which is not a number}
test printed-missing {a figure that is not printed fails} -body {
    ngspice::printed "balance_fs = 94.7\n" {tau_ps balance_fs}
} -returnCodes error -result {has no tau_ps}
proc two_whens {first second} {
    set text "library (t) \{ cell (X) \{ pin (Y) \{ direction : output;"
    foreach when [list $first $second] value {1 2} {
        append text " timing () \{ related_pin : \"A\"; when : \"$when\";\
            [liberty::table 0 cell_rise d [list $value $value $value $value] {0.02 0.08} {0.001 0.005}] \}"
    }
    return [libparse::one [libparse::one [libparse::parse "$text \} \} \}"] cell X] pin Y]
}
test related-when {the group of the asked condition is taken, in either order} -body {
    set one [libparse::related [two_whens B !B] timing A !B]
    set two [libparse::related [two_whens !B B] timing A !B]
    list [libparse::value [libparse::one $one cell_rise] one 0.08 0.005] \
        [libparse::value [libparse::one $two cell_rise] two 0.08 0.005]
} -result {2 1}
test related-none {a condition that no group carries fails} -body {
    libparse::related [two_whens B !B] timing A ""
} -returnCodes error -result {the Liberty has 0 timing groups of Y related to A where one belongs}
proc two_types {first second} {
    set text "library (t) \{ cell (X) \{ pin (Y) \{ direction : input;"
    foreach type [list $first $second] value {1 2} {
        append text " timing () \{ related_pin : \"A\"; timing_type : $type;\
            [liberty::table 0 rise_constraint c [list $value $value $value $value] {0.02 0.6} {0.02 0.6}] \}"
    }
    return [libparse::one [libparse::one [libparse::parse "$text \} \} \}"] cell X] pin Y]
}
test related-type {the group of the asked timing type is taken, in either order} -body {
    set one [libparse::related [two_types recovery_falling removal_falling] timing A "" timing_type removal_falling]
    set two [libparse::related [two_types removal_falling recovery_falling] timing A "" timing_type removal_falling]
    list [libparse::value [libparse::one $one rise_constraint] one 0.02 0.6] \
        [libparse::value [libparse::one $two rise_constraint] two 0.02 0.6]
} -result {2 1}
test related-type-none {a timing type that no group carries fails} -body {
    libparse::related [two_types recovery_falling removal_falling] timing A "" timing_type min_pulse_width
} -returnCodes error -result {the Liberty has 0 min_pulse_width timing groups of Y related to A where one belongs}
test related-type-two {two groups of the asked type fail} -body {
    libparse::related [two_types removal_falling removal_falling] timing A "" timing_type removal_falling
} -returnCodes error -result {the Liberty has 2 removal_falling timing groups of Y related to A where one belongs}

cleanupTests
