# Project tests
package require tcltest
set failed 0
set passed 0
foreach file [lsort [glob [file join [file dirname [info script]] *.test]]] {
    puts "running [file tail $file]"
    set output [exec tclsh $file 2>@1]
    puts $output
    if {[regexp {Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> p f]} {
        incr passed $p
        incr failed $f
    } else {
        puts "no result from [file tail $file]"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
