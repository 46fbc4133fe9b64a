package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches mutex2.tcl]
set cases [file join $root tests cases mutex2]
set scratch [file join $root build tests mutex2]
file delete -force $scratch
file mkdir $scratch

# Read an ngspice log of the cases
proc case {name} {
    global cases
    return [ngspice::slurp [file join $cases $name]]
}

# Read a fit table of the cases as pairs of distance and delay
proc table {name} {
    set points {}
    foreach line [split [case $name] \n] {
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        lappend points [regexp -all -inline {\S+} $line]
    }
    return $points
}

# Give the results of separations with the winner set by a threshold, as a judge for bisect
proc threshold_judge {threshold window separations} {
    set results {}
    foreach sep $separations {
        if {abs($sep - $threshold) < $window} {
            set winner none
        } elseif {$sep > $threshold} {
            set winner G1
        } else {
            set winner G2
        }
        lappend results [dict create separation $sep winner $winner exclusive 0.0 filter 0.0 delay {}]
    }
    return $results
}

# Give a result with chosen shares
proc result {sep exclusive filter} {
    return [dict create separation $sep winner G1 exclusive $exclusive filter $filter delay 1e-10]
}

# Round to a number of significant digits
proc round {value} {
    return [format %.6g $value]
}

puts "mutex2_bench.test: reading runs"
test outcome-g1 {a run won by G1 gives its delay from the later request and the level of G2} {
    set result [mutex2::outcome [case g1_wins.out] 1.2 5e-11]
    list [dict get $result winner] [round [expr {[dict get $result delay] * 1e12}]] \
        [round [dict get $result filter]] [round [dict get $result exclusive]]
} [list G1 [round [expr {442.421 - 200 - 50 - 80 / 0.6 / 2}]] [round [expr {1.004454e-3 / 1.2}]] \
    [round [expr {1.004454e-3 / 1.2}]]]
test outcome-g2 {a run won by G2 times G2 from R1, the later request} {
    set result [mutex2::outcome [case g2_wins.out] 1.2 -5e-11]
    list [dict get $result winner] [round [expr {[dict get $result delay] * 1e12}]]
} [list G2 [round [expr {392.421 - 200 - 80 / 0.6 / 2}]]]
test outcome-filter-fault {the glitch of a losing G1 is its filter share} {
    set result [mutex2::outcome [case filter_fault.out] 1.2 1.9575e-12]
    list [dict get $result winner] [round [dict get $result filter]]
} [list G2 [round [expr {1.381353e-1 / 1.2}]]]
test outcome-undecided {a run with both grants low is undecided, with no delay and both grants as losers} {
    set result [mutex2::outcome [case undecided.out] 1.2 0.0]
    list [dict get $result winner] [dict get $result delay] [round [dict get $result filter]]
} [list none {} [round [expr {7.709177e-4 / 1.2}]]]
test outcome-both-high {a run with both grants high is undecided and has no losing grant} {
    set result [mutex2::outcome [case both_high.out] 1.2 5e-11]
    list [dict get $result winner] [dict get $result filter]
} {none {}}
test outcome-half-supply {a grant ends high only above half the supply} {
    set low [mutex2::outcome [case g1_wins.out] 2.4 5e-11]
    set high [mutex2::outcome [case g1_wins.out] 2.39 5e-11]
    list [dict get $low winner] [dict get $high winner]
} {none G1}

puts "mutex2_bench.test: runs that must fail"
test outcome-no-rise {a winner whose rise failed stops the bench} -body {
    mutex2::outcome [case no_rise.out] 1.2 5e-11
} -returnCodes error -match glob -result {G1 ends high but its rise*not measured}
test outcome-garbled {a garbled measure line stops the bench} -body {
    mutex2::outcome [case garbled.out] 1.2 5e-11
} -returnCodes error -match glob -result {*cannot read line*g2_end*}
test outcome-cut-short {a log without its end marker stops the bench} -body {
    mutex2::outcome [case cut_short.out] 1.2 5e-11
} -returnCodes error -match glob -result {*cut short*}
test outcome-missing-measure {a log without a needed measure stops the bench} -body {
    mutex2::outcome [case missing_measure.out] 1.2 5e-11
} -returnCodes error -match glob -result {*no result for measure g1_end*}
test outcome-empty {an empty ngspice output stops the bench} -body {
    mutex2::outcome "" 1.2 5e-11
} -returnCodes error -match glob -result {*cut short*}
test outcome-missing-file {a missing ngspice log stops the bench} -body {
    mutex2::outcome [case nothing.out] 1.2 5e-11
} -returnCodes error -match glob -result {no file at *nothing.out}
test outcome-timestep {a run that ngspice aborted stops the bench, though ngspice exits 0} -body {
    mutex2::outcome [case timestep.out] 1.2 1e-18
} -returnCodes error -match glob -result {ngspice stopped the run:*Timestep too small*}
test outcome-error {an ngspice error line stops the bench} -body {
    mutex2::outcome [case fatal.out] 1.2 1e-18
} -returnCodes error -match glob -result {ngspice: error at line*no such function*}
test simulate-error {an ngspice run that exits with an error fails the pool} -body {
    set folder [file join $scratch standin]
    mutex2::simulate [dict create header [file join $cases standin_header.spice] \
        netlist [file join $cases standin_broken.spice] order {R1 R2 G1 G2 VDD VSS} vdd 1.2 \
        directory $folder] {1e-12}
} -returnCodes error -match glob -result {*run*: ngspice failed*}

puts "mutex2_bench.test: deck"
test deck-separation {the ramps of R1 and R2 start exactly sep apart at 1e-20 s} {
    set deck [mutex2::deck header.spice cells.spice {R1 R2 G1 G2 VDD VSS} 1e-20]
    regexp {br1 r1 0 v = \{vdd\} \* min\(max\(\(time - (\S+)\)} $deck -> early
    regexp {br2 r2 0 v = \{vdd\} \* min\(max\(\(time - (\S+)\)} $deck -> late
    expr {abs(($late - $early) - 1e-20) < 1e-25}
} 1
test deck-ports {the cell is placed in the port order of its netlist} {
    set deck [mutex2::deck header.spice cells.spice {G1 G2 R1 R2 VSS VDD} 1e-12]
    regexp -line {^xdut .*$} $deck line
    set line
} {xdut g1 g2 r1 r2 vss vdd MUTEX2}

puts "mutex2_bench.test: bisection"
test bisect-converges {32 steps bring the bracket around the balance below 2.4e-20 s} {
    set search [mutex2::bisect -50e-12 50e-12 32 [list threshold_judge 3.3e-15 0.0]]
    list [dict get $search steps] [dict get $search undecided] [dict get $search low_winner] \
        [dict get $search high_winner] [expr {abs([dict get $search balance] - 3.3e-15) < 1.2e-20}] \
        [llength [dict get $search runs]]
} {32 0 G2 G1 1 34}
test bisect-same-winner {a bracket whose ends both give G1 stops the bench} -body {
    mutex2::bisect -50e-12 50e-12 32 [list threshold_judge -60e-12 0.0]
} -returnCodes error -result {both bracket ends give G1, so the bracket holds no balance}
test bisect-undecided-end {an undecided bracket end stops the bench} -body {
    mutex2::bisect -50e-12 50e-12 32 [list threshold_judge 49e-12 2e-12]
} -returnCodes error -result {the bracket end at 5e-11 s is undecided}
test bisect-undecided-middle {an undecided midpoint ends the search there and is taken as the balance} {
    set search [mutex2::bisect -50e-12 50e-12 32 [list threshold_judge 1e-12 1e-15]]
    set balance [dict get $search balance]
    list [dict get $search undecided] [expr {[dict get $search steps] < 32}] [expr {abs($balance - 1e-12) < 1e-15}] \
        [dict get [lindex [dict get $search runs] end] winner]
} {1 1 1 none}

puts "mutex2_bench.test: sides around the balance"
test sides-wrong-winner {a run off the balance won by the other side stops the bench} -body {
    set rows [list [list 0.0 [dict create winner none]] [list -1e-18 [dict create winner G2]] \
        [list 1e-18 [dict create winner G2]]]
    mutex2::check_sides $rows G2 G1
} -returnCodes error -result {the run at +1e-18 s from the balance gives G2 where G1 was expected}
test sides-points {each side takes the decades of the fit window} {
    set rows {}
    foreach offset [mutex2::offsets] {
        lappend rows [list $offset [dict create delay [expr {abs($offset)}]]]
    }
    set low {}
    foreach point [mutex2::side_points $rows -1] {
        lappend low [format %.0e [lindex $point 0]]
    }
    list [llength [mutex2::offsets]] $low [llength [mutex2::side_points $rows 1]]
} {17 {1e-17 1e-16 1e-15 1e-14 1e-13} 5}

puts "mutex2_bench.test: fit of tau"
test fit-line {points on the line give their tau} {
    set fitted [mutex2::fit [table fit_line.txt]]
    list [format %.4f [expr {[dict get $fitted tau] * 1e12}]] [expr {[dict get $fitted share] < 1e-6}]
} {40.0000 1}
test fit-inside {a largest residual just inside the limit is accepted} {
    set fitted [mutex2::fit [table fit_inside.txt]]
    format %.4f [expr {[dict get $fitted share] * 100}]
} 1.9543
test fit-past {a largest residual just past the limit is refused} -body {
    mutex2::fit [table fit_past.txt]
} -returnCodes error -match glob -result {the delays are not log-linear: the largest residual of 7.52 ps is 2.04 % of their 368.4 ps span, above 2.0 %}
test fit-straight {delays straight in the separation rather than its logarithm are refused} -body {
    mutex2::fit [table fit_straight.txt]
} -returnCodes error -match glob -result {the delays are not log-linear*}
test fit-flat {delays that do not grow as the separation shrinks are refused} -body {
    mutex2::fit {{1e-17 5e-10} {1e-16 5e-10} {1e-15 5e-10}}
} -returnCodes error -match glob -result {the delay does not grow*}
test fit-few {a fit on two points is refused} -body {
    mutex2::fit [lrange [table fit_line.txt] 0 1]
} -returnCodes error -result {the fit needs at least 3 points and has 2}
test fit-garbled {a garbled delay is refused} -body {
    mutex2::fit {{1e-17 6.68e-10} {1e-16 5.7x6e-10} {1e-15 4.84e-10}}
} -returnCodes error -match glob -result {*has a delay that is not a number}
test fit-undecided-point {a point without a delay is refused} -body {
    mutex2::fit {{1e-17 6.68e-10} {1e-16 {}} {1e-15 4.84e-10}}
} -returnCodes error -match glob -result {*has a delay that is not a number}

puts "mutex2_bench.test: worst of every run"
test worst-first {the largest shares are picked when they come first} {
    set worst [mutex2::worst [list [result 1e-15 0.4 0.09] [result 2e-15 0.1 0.02]]]
    list [dict get $worst exclusive] [dict get $worst exclusive_at] [dict get $worst filter] [dict get $worst filter_at]
} {0.4 1e-15 0.09 1e-15}
test worst-last {the largest shares are picked when they come last} {
    set worst [mutex2::worst [list [result 1e-15 0.1 0.02] [result 2e-15 0.4 0.09]]]
    list [dict get $worst exclusive] [dict get $worst exclusive_at] [dict get $worst filter] [dict get $worst filter_at]
} {0.4 2e-15 0.09 2e-15}
test worst-apart {each share is picked from its own run, passing over runs with no losing grant} {
    set worst [mutex2::worst [list [result 1e-15 0.6 {}] [result 2e-15 0.1 0.05] [result 3e-15 0.2 0.03]]]
    list [dict get $worst exclusive_at] [dict get $worst filter] [dict get $worst filter_at]
} {1e-15 0.05 2e-15}
test worst-no-loser {runs that all end with both grants high give no filter share} -body {
    mutex2::worst [list [result 1e-15 0.9 {}]]
} -returnCodes error -result {no run has a grant that ends low}

puts "mutex2_bench.test: the command outside sign-off"
test command-no-corner {the command without a corner from signoff fails} {
    set status [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u SIGNOFF_VDD \
        -u SIGNOFF_CORNER [info nameofexecutable] [file join $root benches mutex2.tcl] 2>@1} output]
    list $status [string match "*SIGNOFF_CORNER is not set*" $output]
} {1 1}
test command-no-cell {a netlist without MUTEX2 fails before any run} {
    set status [catch {exec env SIGNOFF_CORNER=typ_1p20V_25C SIGNOFF_VDD=1.2 \
        SIGNOFF_HEADER=[file join $cases standin_header.spice] \
        SIGNOFF_NETLIST=[file join $cases standin_header.spice] SIGNOFF_DIR=[file join $scratch command] \
        [info nameofexecutable] [file join $root benches mutex2.tcl] 2>@1} output]
    list $status [string match "*no subcircuit MUTEX2*" $output] [file exists [file join $scratch command run001]]
} {1 1 0}

cleanupTests
