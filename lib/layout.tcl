# Layout generator entry for Magic

if {![info exists ::env(CELL)] || $::env(CELL) eq ""} {
    puts stderr "layout: set CELL to the cell to draw"
    exit 2
}
set layout_source [file join [file dirname [file dirname [file normalize [info script]]]] cells $::env(CELL) layout.tcl]
if {![file exists $layout_source]} {
    puts stderr "layout: no layout source $layout_source"
    exit 2
}

# Exit non-zero on a Tcl error; tools/run_magic.sh catches the Magic errors that only reach stderr
if {[catch {source $layout_source} message]} {
    puts stderr "layout: $::env(CELL) failed: $message"
    exit 1
}
quit -noprompt
