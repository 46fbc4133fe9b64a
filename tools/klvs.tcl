# Kit KLayout LVS

namespace eval klvs {
    variable script [file join ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    variable limit 600

    # Run hierarchically. The device cells that Magic writes carry D and S labels, and a flat run
    # merges them into the top-level net names, so every port fails (Port mismatch 'D,S,VDD' vs. 'VDD').
    variable options {--run_mode=deep}

    # Lines of the deck's log that carry its comparison result
    variable signatures {
        PASS "Congratulations! Netlists match."
        FAIL "ERROR : Netlists don't match"
    }
}
source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]

# Read the Status row of the summary table of run_lvs.py
proc klvs::status {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {\|\s*Status\s*\|} $line]} {
            lappend rows $line
        }
    }
    if {[llength $rows] == 0} {
        error "no Status line"
    }
    if {[llength $rows] > 1} {
        error "[llength $rows] Status lines"
    }
    set row [lindex $rows 0]
    if {![regexp {\| INFO +\| \| Status +\| ([A-Z_]+) +\|$} $row -> status]} {
        error "cannot read the Status line \"[string trim $row]\""
    }
    if {$status ni {PASS FAIL}} {
        error "Status reads $status"
    }
    return $status
}

# Count the comparison results in the deck's log
proc klvs::deck_result {text} {
    variable signatures
    set found {}
    foreach line [split $text \n] {
        dict for {result signature} $signatures {
            if {[string first $signature $line] >= 0} {
                lappend found $result
            }
        }
    }
    if {[llength $found] == 0} {
        error "no comparison result in the deck log"
    }

    # The deck appends to its log and run_lvs.py takes any match in it as a pass, so a second
    # result means an earlier run shares the folder.
    if {[llength $found] > 1} {
        error "[llength $found] comparison results in the deck log ([join $found {, }])"
    }
    return [lindex $found 0]
}

# Give the verdict of one run from its summary and deck log
proc klvs::verdict {summary log} {
    set status [status $summary]
    set result [deck_result $log]
    if {$status ne $result} {
        error "the summary reads $status and the deck log $result"
    }
    return $status
}

# Give the verdict of a run folder, which must hold exactly one run
proc klvs::check {folder cell} {
    set summaries [glob -nocomplain -directory $folder -type f lvs_run_*.log]
    if {[llength $summaries] == 0} {
        error "$cell: no summary lvs_run_*.log in $folder"
    }
    if {[llength $summaries] > 1} {
        error "$cell: [llength $summaries] summaries in $folder"
    }
    set summary [lindex $summaries 0]
    set log [file join $folder $cell.log]
    if {[catch {verdict [ngspice::slurp $summary summary] [ngspice::slurp $log "deck log"]} verdict]} {
        error "$cell: $verdict, see $summary"
    }
    return $verdict
}

# Find the interpreter and the kit's script
proc klvs::command {} {
    variable script
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $script]
    if {![file isfile $path]} {
        error "no kit LVS script at $path"
    }
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    return [list $python $path]
}

# Run the kit's script on one cell in an emptied folder
proc klvs::run {build cell} {
    variable limit
    variable options
    if {![regexp {^\w+$} $cell]} {
        error "'$cell' is not a cell name"
    }
    set gds [file join $build gds $cell.gds]
    set cdl [file join $build cdl $cell.cdl]
    foreach {path what} [list $gds GDS $cdl CDL] {
        if {![file isfile $path]} {
            error "$cell: no $what at $path"
        }
    }

    # Empty the folder, because the deck appends to its log
    set folder [file join $build klvs $cell]
    file delete -force $folder
    file mkdir $folder

    # Run under a time limit, keeping the output beside the results
    set output [file join $folder run_lvs.out]
    set command [list timeout $limit {*}[command] --layout=$gds --netlist=$cdl --topcell=$cell \
        --run_dir=$folder {*}$options]
    if {[catch {exec {*}$command >& $output} message details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            if {$status == 124} {
                error "$cell: run_lvs.py took over $limit s, see $output"
            }
            error "$cell: run_lvs.py exited with status $status, see $output"
        }
        error "$cell: run_lvs.py did not run: $message, see $output"
    }
    return [check $folder $cell]
}

proc klvs::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh tools/klvs.tcl BUILD CELL..."
    }
    set build [file normalize [lindex $arguments 0]]
    set cells [lrange $arguments 1 end]

    # Check the kit before the cells
    command

    # Run the cells one after the other
    set failures {}
    foreach cell $cells {
        set start [clock milliseconds]
        if {[catch {run $build $cell} verdict]} {
            set message $verdict
            set verdict ERROR
        } elseif {$verdict ne "PASS"} {
            set folder [file join $build klvs $cell]
            set message "$cell: LVS $verdict, see [file join $folder $cell.lvsdb] and [file join $folder $cell.log]"
        }
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        puts [format "klvs: %-12s %-5s %5.1f s" $cell $verdict $seconds]
        if {$verdict ne "PASS"} {
            puts "klvs:   $message"
            lappend failures $message
        }
    }

    # Report
    set count [llength $cells]
    if {[llength $failures] > 0} {
        error "[llength $failures] of $count cells failed: [join $failures {; }]"
    }
    puts "klvs: all $count cells pass the kit's KLayout LVS"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {klvs::main $argv} message]} {
        puts stderr "klvs: $message"
        exit 1
    }
}
