package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools handover_check.tcl]
set cases [file join $root tests cases handover]

puts "handover_check.test: Liberty delays"
test liberty-good {both hand-over delays are read at 80 ps and 5 fF in ps} -body {
    set figures [handover_check::liberty [file join $cases good.lib]]
    list [format %.1f [dict get $figures g2_rise]] [format %.1f [dict get $figures g1_fall]]
} -result {211.5 105.8}
test liberty-when {a hand-over arc under another condition is not taken} -body {
    handover_check::liberty [file join $cases no_when.lib]
} -returnCodes error -match glob -result {*has 0 timing groups of G2 related to R1 when "R2" where one belongs}
test liberty-garbled {a garbled table value fails} -body {
    handover_check::liberty [file join $cases garbled.lib]
} -returnCodes error -match glob -result {*not a number*}
test liberty-missing {a missing Liberty file fails} -body {
    handover_check::liberty [file join $cases none.lib]
} -returnCodes error -match glob -result {*none.lib*}

puts "handover_check.test: comparison"
test compare-inside {delays 9.9 % over and under pass} -body {
    handover_check::compare {g2_rise 219.8 g1_fall 90.1} {g2_rise 200 g1_fall 100}
} -result {} -output {*} -match glob
test compare-past-high {a delay 10.1 % over fails} -body {
    llength [handover_check::compare {g2_rise 220.2 g1_fall 100} {g2_rise 200 g1_fall 100}]
} -result 1 -output {*} -match glob
test compare-past-low {a delay 10.1 % under fails} -body {
    llength [handover_check::compare {g2_rise 200 g1_fall 89.9} {g2_rise 200 g1_fall 100}]
} -result 1 -output {*} -match glob
test compare-swapped {swapped edges fail both} -body {
    llength [handover_check::compare {g2_rise 105.8 g1_fall 211.5} {g2_rise 209.2 g1_fall 105.5}]
} -result 2 -output {*} -match glob
test compare-double {a delay of twice the simulated one fails} -body {
    llength [handover_check::compare {g2_rise 418 g1_fall 105.5} {g2_rise 209 g1_fall 105.5}]
} -result 1 -output {*} -match glob

puts "handover_check.test: simulated state"
test simulated-good {delays come out in ps when R1 held the grant} -body {
    handover_check::simulated {g1_before 1.19 g2_before 0.01 g2_rise 2.09e-10 g1_fall 1.055e-10} 1.2
} -result {g2_rise 209.0 g1_fall 105.5}
test simulated-no-grant {a G1 below 90 % before the hand-over fails} -body {
    handover_check::simulated {g1_before 1.07 g2_before 0.01 g2_rise 2.09e-10 g1_fall 1.055e-10} 1.2
} -returnCodes error -result {g1_before is 1.070 V, so the sequence did not reach its state}
test simulated-both {a G2 above 10 % before the hand-over fails} -body {
    handover_check::simulated {g1_before 1.19 g2_before 0.13 g2_rise 2.09e-10 g1_fall 1.055e-10} 1.2
} -returnCodes error -result {g2_before is 0.130 V, so the sequence did not reach its state}
test parse-failed {a failed delay measure fails the run} -body {
    ngspice::parse "meas tran g2_rise trig v(r1) val=0.6 failed!\n$ngspice::marker\n" {g2_rise}
} -returnCodes error -result {ngspice: measure g2_rise failed}
test parse-truncated {output cut short fails} -body {
    ngspice::parse "g2_rise = 2.09e-10\n" {g2_rise}
} -returnCodes error -match glob -result {*cut short}

cleanupTests
