package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches c2_reset.tcl]
set cases [file join $root tests cases c2_reset]

# Judge a release at 1 fF against a release alone of 100 ps, from its delay and the end level of Q
proc judged {delay end} {
    set judged [c2_reset::release $end $delay 100e-12 0.001 1.2]
    return [list [format %.5f [dict get $judged ratio]] [format %.5f [dict get $judged share]] \
        [dict get $judged bound] [dict get $judged works]]
}

puts "c2_reset_bench.test: reading the Liberty"
test liberty-tables {the pulse widths, both recovery tables, the A&B rise and its load range are read, B's with its related slew first} {
    set limits [c2_reset::liberty [file join $cases c2.lib]]
    list [dict get $limits pulse] [dict get $limits recovery A] [dict get $limits recovery B] \
        [dict get $limits reference] [dict get $limits loads]
} {{{0.02 0.1327} {0.6 0.51611}} {{0.02 0.02 0.091797} {0.02 0.6 0.53711} {0.6 0.02 0.18848} {0.6 0.6 0.60156}} {{0.02 0.02 0.090332} {0.02 0.6 0.53711} {0.6 0.02 0.18701} {0.6 0.6 0.6001}} 0.10742 {0.001 0.1}}
test liberty-no-group {a Liberty without B's recovery table stops the bench} -body {
    c2_reset::liberty [file join $cases no_recovery_b.lib]
} -returnCodes error -result {the Liberty has 0 recovery_falling timing groups of RESET_B related to B where one belongs}
test liberty-garbled {a garbled pulse width stops the bench} -body {
    c2_reset::liberty [file join $cases garbled.lib]
} -returnCodes error -result {libparse: table fall_constraint holds "0.51#611", which is not a number}
test liberty-missing {a missing Liberty file stops the bench} -body {
    c2_reset::liberty [file join $cases nothing.lib]
} -returnCodes error -match glob -result {libparse: no Liberty file at *nothing.lib}

puts "c2_reset_bench.test: constraint grid"
test grid-index {the Liberty's slews map to the characteriser's grid} {
    list [c2_reset::grid_index 0.02] [c2_reset::grid_index 0.6]
} {0 1}
test grid-off {a Liberty slew off the characteriser's grid stops the bench} -body {
    c2_reset::grid_index 0.08
} -returnCodes error -result {the Liberty's slew of 0.08 ns is not on the constraint grid (0.02 0.6)}

puts "c2_reset_bench.test: judging runs"
test ratio-past {a rise 1.0101 times the reference is late} {
    judged 101.01e-12 1.2
} {1.01010 1.00000 0 0}
test ratio-under {a rise 1.0099 times the reference is on time} {
    judged 100.99e-12 1.2
} {1.00990 1.00000 0 1}
test share-release {Q just under and just past 90 % of the supply after a release} {
    list [judged 100e-12 [expr {0.9 * 1.2 * 0.9999}]] [judged 100e-12 [expr {0.9 * 1.2 * 1.0001}]]
} {{1.00000 0.89991 0 0} {1.00000 0.90009 0 1}}
test share-pulse {Q just past and just under 10 % of the supply after a pulse} {
    set list {}
    foreach end [list [expr {0.1 * 1.2 * 1.001}] [expr {0.1 * 1.2 * 0.999}]] {
        set judged [c2_reset::pulse $end 1.2]
        lappend list [format %.5f [dict get $judged share]] [dict get $judged cleared]
    }
    set list
} {0.89990 0 0.90010 1}
# A run settles 0.5 ns + 6 x (0.04 ns + 5.5 ns/pF x load) after its last ramp: 773 ps at 1 fF
test no-rise {a Q that never reaches half the supply gives the settling time over the reference as a bound} {
    judged {} 0.0
} {7.73000 0.00000 1 0}

puts "c2_reset_bench.test: sense checks"
set held [list [dict create cleared 0]]
set late [list [dict create bound 0 ratio 1.07]]
set cleared [dict create cleared 1]
set on_time [dict create bound 0 ratio 1.005]
test sense-agree {a short pulse that leaves Q and a late rise pass} {
    list [c2_reset::sense $held $late] [c2_reset::sense $held [list [dict create bound 1 ratio 0.5]]]
} {{} {}}
test sense-one-load {a short pulse and an early release that fail at one load of two pass, in either order} {
    set held_one [dict create cleared 0]
    set late_one [dict create bound 0 ratio 1.0101]
    list [c2_reset::sense [list $cleared $held_one] [list $on_time $late_one]] \
        [c2_reset::sense [list $held_one $cleared] [list $late_one $on_time]]
} {{} {}}
test sense-pulse {a short pulse that clears Q at every load stops the bench} -body {
    c2_reset::sense [list $cleared $cleared] $late
} -returnCodes error -result {sense check: a RESET_B pulse shorter than the Liberty's least width cleared Q at every load}
test sense-no-pulse {no short pulse at all stops the bench} -body {
    c2_reset::sense {} $late
} -returnCodes error -result {sense check: a RESET_B pulse shorter than the Liberty's least width cleared Q at every load}
test sense-release {an early release with an on-time rise at every load stops the bench} -body {
    c2_reset::sense $held [list $on_time [dict create bound 0 ratio 1.01]]
} -returnCodes error -result {sense check: a release before the Liberty's recovery time let Q rise on time at every load}
test reference-ratio {the release alone is divided by the Liberty's rise, not the other way round} {
    format %.4f [c2_reset::reference_ratio 113.5e-12 107.42e-12]
} 1.0566
test reference-ratio-garbled {a Liberty rise that is not a delay stops the bench} -body {
    c2_reset::reference_ratio 113.5e-12 0.0
} -returnCodes error -result {the Liberty's RESET_B to Q rise "0.0" is not a delay}

puts "c2_reset_bench.test: the command outside sign-off"
test command-no-corner {the command without a corner from signoff fails} {
    set status [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u SIGNOFF_VDD \
        -u SIGNOFF_CORNER [info nameofexecutable] [file join $root benches c2_reset.tcl] 2>@1} output]
    list $status [string match "*SIGNOFF_CORNER is not set*" $output]
} {1 1}

cleanupTests
