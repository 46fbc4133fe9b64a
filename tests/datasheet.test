package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools datasheet.tcl]
set typical [file join $root tests cases datasheet demo_typ.lib]
set scratch [file join $root build tests datasheet]
file delete -force $scratch
file mkdir $scratch

# Write a copy of the typical Liberty with some edits
proc edited {name args} {
    global typical scratch
    set channel [open $typical]
    set text [read $channel]
    close $channel
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "edit '$from' not found in $typical"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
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

cleanupTests
