package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools klvs.tcl]
set cases [file join $root tests cases klvs]
set scratch [file join $root build tests klvs]
file delete -force $scratch
file mkdir $scratch

# Read a case file
proc case {name} {
    global cases
    return [ngspice::slurp [file join $cases $name] case]
}

# Make a run folder from case files, each given with its name in the folder
proc run_folder {name files} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach {case target} $files {
        file copy [file join $cases $case] [file join $folder $target]
    }
    return $folder
}

# Draw C2 in a scratch project, because the unit tests run before the views are built
proc draw_c2 {} {
    global root scratch
    set project [file join $scratch project]
    file mkdir [file join $project cells]
    foreach folder {lib tech tools} {
        file copy [file join $root $folder] [file join $project $folder]
    }
    file copy [file join $root cells C2] [file join $project cells C2]
    exec [info nameofexecutable] [file join $project lib netlist.tcl] C2 [file join $project build]
    exec [file join $project tools run_magic.sh] C2
    return [file join $project build]
}
puts "klvs.test: drawing C2"
set drawn [draw_c2]

# Make a build folder holding the GDS and CDL of C2
proc build_folder {name {views {gds cdl}}} {
    global drawn scratch
    set build [file join $scratch $name]
    file delete -force $build
    foreach view $views {
        file mkdir [file join $build $view]
        file copy [file join $drawn $view C2.$view] [file join $build $view C2.$view]
    }
    return $build
}

# Replace one piece of text in a scratch file
proc edit {path from to} {
    set text [ngspice::slurp $path "file to edit"]
    if {[string first $from $text] < 0} {
        error "edit '$from' not found in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# Run the tool and give its exit status and output
proc run_tool {args} {
    global root
    set environment {}
    if {[lindex $args 0] eq "-env"} {
        set environment [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set command [list env {*}$environment [info nameofexecutable] [file join $root tools klvs.tcl] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# The case files are short excerpts written from the format of real runs of run_lvs.py on C2
puts "klvs.test: reading the summary and the deck log"
test summary-pass {a PASS summary with its deck log passes} {
    klvs::verdict [case pass_summary.log] [case pass_deck.log]
} PASS
test summary-fail {a FAIL summary with its deck log gives FAIL} {
    klvs::verdict [case fail_summary.log] [case fail_deck.log]
} FAIL
test summary-garbled {a cut Status line fails} -body {
    klvs::verdict [case garbled_summary.log] [case pass_deck.log]
} -returnCodes error -match glob -result {cannot read the Status line "*| Status           | PA"}
test summary-no-status {a summary that ends before its table fails} -body {
    klvs::verdict [case no_status_summary.log] [case pass_deck.log]
} -returnCodes error -result {no Status line}
test summary-two-status {a summary holding two tables fails} -body {
    klvs::verdict [case two_status_summary.log] [case pass_deck.log]
} -returnCodes error -result {2 Status lines}
test summary-unknown {a Status of UNKNOWN fails} -body {
    klvs::verdict [case unknown_summary.log] [case pass_deck.log]
} -returnCodes error -result {Status reads UNKNOWN}
test summary-empty {an empty summary fails} -body {
    klvs::verdict "" [case pass_deck.log]
} -returnCodes error -result {no Status line}
test deck-two-results {a deck log holding an earlier PASS before a FAIL fails} -body {
    klvs::verdict [case pass_summary.log] [case two_results_deck.log]
} -returnCodes error -result {2 comparison results in the deck log (PASS, FAIL)}
test deck-no-result {a deck log that ends before the comparison fails} -body {
    klvs::verdict [case pass_summary.log] [case no_result_deck.log]
} -returnCodes error -result {no comparison result in the deck log}
test deck-disagrees {a PASS summary over a FAIL deck log fails} -body {
    klvs::verdict [case pass_summary.log] [case fail_deck.log]
} -returnCodes error -result {the summary reads PASS and the deck log FAIL}

puts "klvs.test: run folders"
test folder-pass {a folder with one passing run passes} {
    set folder [run_folder pass {pass_summary.log lvs_run_2026_12_22_19_50_28.log pass_deck.log C2.log}]
    klvs::check $folder C2
} PASS
test folder-fail {a folder with one failing run gives FAIL} {
    set folder [run_folder fail {fail_summary.log lvs_run_2026_12_22_19_50_28.log fail_deck.log C2.log}]
    klvs::check $folder C2
} FAIL
test folder-no-summary {a folder without a summary fails} -body {
    klvs::check [run_folder no_summary {pass_deck.log C2.log}] C2
} -returnCodes error -match glob -result {C2: no summary lvs_run_*.log in */no_summary}
test folder-no-deck-log {a folder without the deck log fails} -body {
    klvs::check [run_folder no_deck_log {pass_summary.log lvs_run_2026_12_22_19_50_28.log}] C2
} -returnCodes error -match glob -result {C2: no deck log at */no_deck_log/C2.log, see */lvs_run_2026_12_22_19_50_28.log}
test folder-two-summaries {a folder holding two summaries fails} -body {
    klvs::check [run_folder two_summaries {pass_summary.log lvs_run_2026_12_22_19_50_28.log
        pass_summary.log lvs_run_2026_12_22_19_50_33.log pass_deck.log C2.log}] C2
} -returnCodes error -match glob -result {C2: 2 summaries in */two_summaries}
test folder-garbled {a garbled summary names the cell and the file} -body {
    klvs::check [run_folder garbled {garbled_summary.log lvs_run_2026_12_22_19_50_28.log pass_deck.log C2.log}] C2
} -returnCodes error -match glob -result {C2: cannot read the Status line *, see */garbled/lvs_run_2026_12_22_19_50_28.log}

puts "klvs.test: tool runs that must fail"
test no-cells {a command line without cells fails} {
    lassign [run_tool $scratch] status output
    list $status [string match "*usage:*" $output]
} {1 1}
test missing-gds {a missing GDS fails and names the cell and the file} {
    lassign [run_tool [build_folder missing_gds cdl] C2] status output
    list $status [string match "*C2 *ERROR*C2: no GDS at *missing_gds/gds/C2.gds*" $output]
} {1 1}
test missing-cdl {a missing CDL fails and names the cell and the file} {
    lassign [run_tool [build_folder missing_cdl gds] C2] status output
    list $status [string match "*C2 *ERROR*C2: no CDL at *missing_cdl/cdl/C2.cdl*" $output]
} {1 1}
test cell-name {a cell name that is a path fails} {
    lassign [run_tool [build_folder cell_name] ../C2] status output
    list $status [string match "*'../C2' is not a cell name*" $output]
} {1 1}
test no-kit {a PDK_ROOT without the kit fails} {
    lassign [run_tool -env [list PDK_ROOT=[file join $scratch nokit]] [build_folder no_kit] C2] status output
    list $status [string match "*no kit LVS script at*nokit*run_lvs.py*" $output]
} {1 1}
test no-pdk-root {an unset PDK_ROOT fails} {
    lassign [run_tool -env {-u PDK_ROOT} [build_folder no_pdk_root] C2] status output
    list $status [string match "*PDK_ROOT is not set*" $output]
} {1 1}
test script-error {a non-zero exit of the script fails} {
    lassign [run_tool -env [list PYTHON_EXE=[auto_execok false]] [build_folder script_error] C2] status output
    list $status [string match "*C2: run_lvs.py exited with status 1, see *run_lvs.out*" $output]
} {1 1}
test no-interpreter {an interpreter that is not there fails} {
    lassign [run_tool -env [list PYTHON_EXE=[file join $scratch nopython]] [build_folder no_interpreter] C2] status output
    list $status [string match "*C2: run_lvs.py exited with status 127*" $output]
} {1 1}
test script-silent {a script that exits 0 and writes nothing fails} {
    lassign [run_tool -env [list PYTHON_EXE=[auto_execok true]] [build_folder script_silent] C2] status output
    list $status [string match "*C2: no summary lvs_run_*.log in *script_silent/klvs/C2*" $output]
} {1 1}

puts "klvs.test: real runs of C2, about 5 s each"
test real-pass {the built C2 passes} {
    lassign [run_tool [build_folder real_pass] C2] status output
    puts $output
    list $status [regexp {klvs: C2 +PASS} $output] [string match "*all 1 cells pass*" $output]
} {0 1 1}

# Design review R24: a rerun in a used folder must not read the earlier PASS
test rerun-mismatch {a mismatched C2 run in the folder of a passing run fails} {
    set build [build_folder rerun]
    lassign [run_tool $build C2] first output
    puts $output
    set cdl [file join $build cdl C2.cdl]
    regexp {MnQ Q QN VSS VSS sg13_lv_nmos w=([0-9.]+)u} [ngspice::slurp $cdl "netlist"] line width
    edit $cdl $line [string map [list w=${width}u w=[expr {$width + 0.05}]u] $line]
    lassign [run_tool $build C2] second output
    puts $output
    list $first $second [regexp {klvs: C2 +FAIL} $output] \
        [klvs::deck_result [ngspice::slurp [file join $build klvs C2 C2.log] "deck log"]]
} {0 1 1 FAIL}
cleanupTests
