package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools tau_hand.tcl]

puts "tau_hand.test: time constant from admittances"
test tau-value {tau is node plus coupling capacitance over gain less output conductance} -body {
    format %.4g [tau_hand::tau 10e-6 210e-6 7e-15 3e-15]
} -result 5e-11
test tau-coupling {coupling counts once more than the node capacitance alone} -body {
    expr {[tau_hand::tau 0 100e-6 5e-15 5e-15] / [tau_hand::tau 0 100e-6 5e-15 0]}
} -result 2.0
test tau-no-gain {a gain no larger than the output conductance fails} -body {
    tau_hand::tau 100e-6 100e-6 7e-15 3e-15
} -returnCodes error -match glob -result {*does not exceed the output conductance*}
test tau-negative {a negative node capacitance fails} -body {
    tau_hand::tau 10e-6 210e-6 -7e-15 3e-15
} -returnCodes error -match glob -result {*is not physical}
test tau-garbled {a value that is not a number fails} -body {
    tau_hand::tau 10e-6 nan? 7e-15 3e-15
} -returnCodes error -result {tau_hand: "nan?" is not a number}

puts "tau_hand.test: fitted against hand figure"
test compare-inside-high {a fitted tau just under 1.2 times the hand figure passes} -body {
    format %.3f [tau_hand::compare 59.9 50.0]
} -result 1.198
test compare-past-high {a fitted tau just over 1.2 times the hand figure fails} -body {
    tau_hand::compare 60.1 50.0
} -returnCodes error -match glob -result {*1.20 times the hand figure of 50.0 ps}
test compare-inside-low {a fitted tau just over the hand figure over 1.2 passes} -body {
    format %.3f [tau_hand::compare 41.7 50.0]
} -result 0.834
test compare-past-low {a fitted tau just under the hand figure over 1.2 fails} -body {
    tau_hand::compare 41.6 50.0
} -returnCodes error -match glob -result {*0.83 times the hand figure*}
test compare-double {a factor of 2 either way fails} -body {
    list [catch {tau_hand::compare 100 50}] [catch {tau_hand::compare 25 50}]
} -result {1 1}
test compare-zero {a fitted tau of zero fails} -body {
    tau_hand::compare 0 50
} -returnCodes error -result {tau_hand: fitted tau "0" is not a time above zero}

puts "tau_hand.test: bench output"
test fitted-read {the one tau_ps line is read} -body {
    tau_hand::fitted "balance_fs = 12.5\ntau_ps = 47.25\nfilter_share = 0.01\n"
} -result 47.25
test fitted-missing {output without tau_ps fails} -body {
    tau_hand::fitted "balance_fs = 12.5\n"
} -returnCodes error -result {tau_hand: the bench output has no tau_ps}
test fitted-twice {output with two tau_ps lines fails} -body {
    tau_hand::fitted "tau_ps = 47\ntau_ps = 48\n"
} -returnCodes error -result {tau_hand: the bench output gives tau_ps twice, on lines 1 and 2}
test fitted-garbled {a garbled tau fails} -body {
    tau_hand::fitted "tau_ps = 4x7\n"
} -returnCodes error -result {tau_hand: the bench output line 1 gives tau_ps as "4x7", which is not a number}

cleanupTests
