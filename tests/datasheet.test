package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools datasheet.tcl]
set cases [file join $root tests cases datasheet]
set typical [file join $cases demo_typ.lib]
set scratch [file join $root build tests datasheet]
file delete -force $scratch
file mkdir $scratch

# Write a copy of a file with some edits
proc copied {source path args} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "edit '$from' not found in $source"
        }
        set text [string map [list $from $to] $text]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write a copy of the typical Liberty with some edits
proc edited {name args} {
    global typical scratch
    return [copied $typical [file join $scratch $name] {*}$args]
}

# Copy the case bench folder under a new name, with edits to its typical log
proc bench {name args} {
    global cases scratch
    set folder [file join $scratch $name mutex2]
    file mkdir [file dirname $folder]
    file copy [file join $cases spec mutex2] $folder
    set log [file join $folder typ_1p20V_25C command.log]
    copied $log $log {*}$args
    return $folder
}

# Read a written page
proc page {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Make the slow corner and a stand-in picture
set slow [edited demo_slow.lib typ_1p20V_25C slow_1p08V_125C "voltage : 1.2" "voltage : 1.08" \
    "temperature : 25" "temperature : 125" "0.1234, 0.3456" "0.2345, 0.4567"]
set page [file join $scratch HOLD.rst]
close [open [file join $scratch HOLD.png] w]

puts "datasheet.test: page of the made-up cell HOLD"
test page-header {the page names its generator and sources in its first line} -body {
    datasheet::write HOLD $page [list $typical $slow] "make char at commit abc1234"
    lindex [split [page $page] \n] 0
} -result {.. Written by tools/datasheet.tcl from tests/cases/datasheet/demo_typ.lib and build/tests/datasheet/demo_slow.lib; do not edit.}
test page-function {the state table is shown with its hold row} -body {
    regexp {\* - 0\n     - 1\n     - holds\n} [page $page]
} -result 1
test page-delay {delays at 80 ps and both loads are given in ps at both corners} -body {
    regexp {\* - D to Y rising\n     - 123.4\n     - 345.6\n     - 234.5\n     - 456.7\n} [page $page]
} -result 1
test page-pins {input capacitance is given in fF, with the supplies listed} -body {
    set text [page $page]
    list [regexp {\* - D\n     - input\n     - 2.10\n     - 2.10\n} $text] \
        [regexp {\* - VSS\n     - ground\n} $text]
} -result {1 1}
test page-checks {recovery and pulse width are read on the diagonal} -body {
    set text [page $page]
    list [regexp {recovery\n     - D rising\n     - 110.0\n     - 440.0\n} $text] \
        [regexp {\* - CLR_B low\n     - least pulse width\n     -\n     - 50.0\n     - 200.0\n} $text]
} -result {1 1}
test page-power {energy, quiet edges and leakage are given} -body {
    set text [page $page]
    list [regexp {\* - D to Y rising\n     - 12.00\n     - 21.00\n} $text] \
        [regexp {\* - D rising\n     - -0.60\n     - -0.60\n} $text] \
        [regexp {\* - typ\n     - 200.0\n     - 100.0\n     - 300.0\n} $text] \
        [regexp {over the 3 states} $text]
} -result {1 1 1 1}
test page-run {the run and the picture are named} -body {
    set text [page $page]
    list [regexp {make char at commit abc1234} $text] [regexp {\.\. image:: HOLD\.png} $text] \
        [regexp {0\.96 um wide} $text]
} -result {1 1 1}
test page-default-run {without a run, make char is named} -body {
    datasheet::write HOLD $page [list $typical]
    regexp {\* - typ\n     - typ_1p20V_25C\n     - 1.20 V, 25 C\n     - ``tests/cases/datasheet/demo_typ.lib``\n     - make char\n} [page $page]
} -result 1

puts "datasheet.test: faulty inputs"
test missing {a missing Liberty file fails} -body {
    datasheet::write HOLD $page [list [file join $scratch none.lib]]
} -returnCodes error -match glob -result {*no Liberty file at*none.lib}
test garbled {a garbled Liberty file fails} -body {
    datasheet::write HOLD $page [list [edited garbled.lib "area : 7.2576;" "area : 7.2576"]]
} -returnCodes error -match glob -result {*garbled.lib*where ";" belongs}
test no-cell {a Liberty file without the cell fails} -body {
    datasheet::write NOCELL $page [list $typical]
} -returnCodes error -match glob -result {*demo_typ.lib: 0 cells NOCELL where one belongs}
test not-number {a table with a non-number fails} -body {
    datasheet::write HOLD $page [list [edited word.lib "0.1234, 0.3456" "0.1234, fast"]]
} -returnCodes error -match glob -result {*word.lib*"fast", which is not a number}
test no-point {a table without the 80 ps point fails} -body {
    datasheet::write HOLD $page [list [edited point.lib {index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.1, 0.2"} {index_1 ("0.02, 0.09");
          index_2 ("0.005, 0.04");
          values ("0.1, 0.2"}]]
} -returnCodes error -match glob -result {*no point at 0.08*}
test short-row {a table row shorter than its index fails} -body {
    datasheet::write HOLD $page [list [edited short.lib "0.1234, 0.3456" "0.1234"]]
} -returnCodes error -match glob -result {*a row of 1 values for 2 points*}
test unit {a time unit other than 1ns fails} -body {
    datasheet::write HOLD $page [list [edited unit.lib {time_unit : "1ns";} {time_unit : "1ps";}]]
} -returnCodes error -match glob -result {*time_unit is 1ps, where 1ns belongs}
test statetable {a statetable symbol the page cannot show fails} -body {
    datasheet::write HOLD $page [list [edited symbol.lib "H H : - : H" "R H : - : H"]]
} -returnCodes error -match glob -result {*holds "R", which the page cannot show}
test same-corner {two files of one corner fail} -body {
    datasheet::write HOLD $page [list $typical $typical]
} -returnCodes error -match glob -result {*a second corner named typ}
test other-arcs {corners with different arcs fail} -body {
    datasheet::write HOLD $page [list $typical [edited arcs.lib typ_1p20V_25C slow_1p08V_125C \
        "timing_type : clear;" "timing_type : preset;"]]
} -returnCodes error -match glob -result {*arcs.lib: its arcs differ*}
test area {an area that is not a slice's fails} -body {
    datasheet::write HOLD $page [list [edited area.lib "area : 7.2576;" "area : 7.3;"]]
} -returnCodes error -match glob -result {*area of HOLD, 7.3 um2, is not that of a slice*}
test no-picture {a page without its layout picture fails} -body {
    datasheet::write HOLD [file join $scratch other HOLD.rst] [list $typical]
} -returnCodes error -match glob -result {*no layout picture at*}

puts "datasheet.test: page of MUTEX2 from the case libraries and bench logs"
set mutex_typical [file join $cases mutex2_typ.lib]
set mutex_slow [file join $cases mutex2_slow.lib]
set mutex_bench [file join $cases spec mutex2]
set mutex_page [file join $scratch MUTEX2.rst]
close [open [file join $scratch MUTEX2.png] w]
test mutex-header {the page names the bench folder among its sources} -body {
    datasheet::write MUTEX2 $mutex_page [list $mutex_typical $mutex_slow] "make char at commit abc1234" \
        $mutex_bench
    lindex [split [page $mutex_page] \n] 0
} -result {.. Written by tools/datasheet.tcl from tests/cases/datasheet/mutex2_typ.lib, tests/cases/datasheet/mutex2_slow.lib, and tests/cases/datasheet/spec/mutex2; do not edit.}
test mutex-function {both grants are in the state table, with the tie shown as X} -body {
    set text [page $mutex_page]
    list [regexp {\* - R1\n     - R2\n     - G1 before\n     - G2 before\n     - G1\n     - G2\n} $text] \
        [regexp {\* - 1\n     - 1\n     - 0\n     - 0\n     - X\n     - X\n} $text] \
        [regexp {\* - 1\n     - 1\n     - 1\n     - 0\n     - holds\n     - holds\n} $text] \
        [regexp {X marks a tie between G1 and G2\.} $text]
} -result {1 1 1 1}
test mutex-delay {delay rows of one pin pair carry their when} -body {
    set text [page $mutex_page]
    list [regexp {\* - R1 to G1 falling, when ``!R2``\n     - 103.5\n     - 235.2\n     - 147.0\n     - 368.9\n} $text] \
        [regexp {\* - R1 to G1 falling, when ``R2``\n     - 105.8\n     - 248.6\n     - 150.4\n     - 389.7\n} $text]
} -result {1 1}
test mutex-energy {energy rows of one pin pair carry their when} -body {
    set text [page $mutex_page]
    list [regexp {\* - R1 to G1 falling, when ``!R2``\n     - 7.96\n     - 7.89\n     - 6.29\n     - 6.28\n} $text] \
        [regexp {\* - R1 to G1 falling, when ``R2``\n     - 17.43\n     - 17.38\n     - 13.94\n     - 13.88\n} $text]
} -result {1 1}
test mutex-metastability {the bench figures are given at each corner with the run and the bench} -body {
    set text [page $mutex_page]
    list [regexp {\* - typ\n     - 41.5\n     - -0.0125\n     - 1.23\n     - 2.34\n     - make char at commit abc1234\n} $text] \
        [regexp {\* - slow\n     - 81.8\n     - 1250\n     - 3.46\n     - 4.57\n     - make char at commit abc1234\n} $text] \
        [regexp {bench ``benches/mutex2.tcl`` and not by the logic} $text] \
        [regexp {each corner in ``tests/cases/datasheet/spec/mutex2``} $text]
} -result {1 1 1 1}
test mutex-notes {the hand-over note stands below the Delay table alone, and the overlap is told apart} -body {
    set text [page $mutex_page]
    set note "The hand-over arcs are characterised with 1 fF on the other grant."
    set delay [string first "\nDelay\n-----\n" $text]
    set slew [string first "\nOutput slew\n" $text]
    set at [string first $note $text]
    list [expr {$delay < $at && $at < $slew}] [regexp -all -- $note $text] \
        [regexp {optimistic\s+when\s+both\s+grants\s+are\s+loaded\.} $text] \
        [regexp {high\s+together\s+while\s+both\s+requests\s+rise\.\s+In\s+a\s+hand-over\s+the\s+grant\s+that\s+falls\s+overlaps} $text] \
        [string first $note [page $page]]
} -result {1 1 1 1 -1}

puts "datasheet.test: faulty MUTEX2 inputs"
test mutex-nodes {a statetable row with a third node value fails} -body {
    datasheet::write MUTEX2 $mutex_page [list [copied $mutex_typical [file join $scratch nodes.lib] \
        "H H : L L : X X" "H H : L L : X X X"]] "" $mutex_bench
} -returnCodes error -match glob -result {*nodes.lib: statetable row "H H : L L : X X X" does not fit inputs (R1 R2) and nodes (IG1 IG2)}
test mutex-energy-twice {two energy tables of one pin pair, edge and when fail} -body {
    datasheet::write MUTEX2 $mutex_page [list [copied $mutex_typical [file join $scratch twice.lib] \
        "related_pin : \"R1\";\n        when : \"R2\";\n        fall_power" \
        "related_pin : \"R1\";\n        when : \"!R2\";\n        fall_power"]] "" $mutex_bench
} -returnCodes error -match glob -result {*two internal_power tables of R1 to G1 falling, when ``!R2``}
test mutex-no-bench {a state table with a tie and no bench folder fails} -body {
    datasheet::write MUTEX2 $mutex_page [list $mutex_typical]
} -returnCodes error -match glob -result {*has a tie (X), so its page needs the bench folder of -bench}
test bench-no-tie {a bench folder for a cell without a tie fails} -body {
    datasheet::write HOLD $page [list $typical] "" $mutex_bench
} -returnCodes error -match glob -result {*HOLD has no tie (X), so -bench tests/cases/datasheet/spec/mutex2 has nothing to show}
test bench-missing {a missing bench folder fails} -body {
    datasheet::write MUTEX2 $mutex_page [list $mutex_typical] "" [file join $scratch none mutex2]
} -returnCodes error -match glob -result {*no bench folder at build/tests/datasheet/none/mutex2}
test bench-other {a folder of another bench fails} -body {
    datasheet::write MUTEX2 $mutex_page [list $mutex_typical] "" [file join $cases spec]
} -returnCodes error -match glob -result {*spec is not a folder of the bench mutex2 (benches/mutex2.tcl)}
test bench-corner {a bench folder without one corner fails} -body {
    set folder [bench corner]
    file delete -force [file join $folder slow_1p08V_125C]
    datasheet::write MUTEX2 $mutex_page [list $mutex_typical $mutex_slow] "" $folder
} -returnCodes error -match glob -result {*corner/mutex2 has no folder for the corner slow_1p08V_125C}
test bench-no-log {a corner without its command.log fails} -body {
    set folder [bench log]
    file delete [file join $folder typ_1p20V_25C command.log]
    datasheet::write MUTEX2 $mutex_page [list $mutex_typical $mutex_slow] "" $folder
} -returnCodes error -match glob -result {*no command.log at build/tests/datasheet/log/mutex2/typ_1p20V_25C/command.log}
test bench-no-tau {a log without tau_ps fails} -body {
    datasheet::write MUTEX2 $mutex_page [list $mutex_typical $mutex_slow] "" \
        [bench no_tau "\ntau_ps = 41.500\n" "\n"]
} -returnCodes error -match glob -result {*typ_1p20V_25C/command.log has no tau_ps}
test bench-tau-twice {a log with tau_ps twice fails} -body {
    datasheet::write MUTEX2 $mutex_page [list $mutex_typical $mutex_slow] "" \
        [bench tau_twice "\ntau_ps = 41.500\n" "\ntau_ps = 41.500\ntau_ps = 40.000\n"]
} -returnCodes error -match glob -result {*command.log gives tau_ps twice, on lines 14 and 15}
test bench-garbled {a garbled number fails} -body {
    datasheet::write MUTEX2 $mutex_page [list $mutex_typical $mutex_slow] "" \
        [bench garbled "balance_fs = -0.0125" "balance_fs = -0.01.25"]
} -returnCodes error -match glob -result {*command.log line 8 gives balance_fs as "-0.01.25", which is not a number}
test bench-nan {a share that is not a number fails} -body {
    datasheet::write MUTEX2 $mutex_page [list $mutex_typical $mutex_slow] "" \
        [bench nan "filter_share = 0.02345" "filter_share = nan"]
} -returnCodes error -match glob -result {*command.log line 7 gives filter_share as "nan", which is not a number}

puts "datasheet.test: command line"
test command-missing {a missing Liberty file exits non-zero with its message} -body {
    list [catch {exec [info nameofexecutable] [file join $root tools datasheet.tcl] HOLD $page \
        [file join $scratch none.lib]} message] $message
} -match glob -result {1 {*no Liberty file at*none.lib*}}
test command-page {the command writes the page with its run} -body {
    file delete $page
    exec [info nameofexecutable] [file join $root tools datasheet.tcl] HOLD $page $typical $slow \
        -run "make char at commit abc1234"
    regexp {make char at commit abc1234} [page $page]
} -result 1
test command-bench {the command reads the bench folder of -bench} -body {
    file delete $mutex_page
    exec [info nameofexecutable] [file join $root tools datasheet.tcl] MUTEX2 $mutex_page $mutex_typical \
        $mutex_slow -bench $mutex_bench -run "make char at commit abc1234"
    regexp {\nMetastability\n-------------\n} [page $mutex_page]
} -result 1

cleanupTests
