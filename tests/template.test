package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tech template.tcl]

test width-grid {a width on the grid is taken} {
    template::check_width 5.28
} 11
test width-off {a width just past the grid is refused} -body {
    template::check_width 5.29
} -returnCodes error -match glob -result {*not a multiple*}
test track-edge {a track on the right edge is refused} -body {
    template::track_x 11 5.28
} -returnCodes error -match glob -result {*edge*}
test track-left {a track on the left edge is refused} -body {
    template::track_x 0 5.28
} -returnCodes error -match glob -result {*edge*}
test track-inner {an inner track is placed on the grid} {
    template::track_x 2 5.28
} 0.96
cleanupTests
