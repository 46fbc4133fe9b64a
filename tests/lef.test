package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools lef_pins.tcl]
source [file join $root cells C2 pins.tcl]
set committed [file join $root views lef C2.lef]
set scratch [file join $root build tests lef]
file mkdir $scratch

# Write a copy of the committed LEF with one edit
proc edited {name from to} {
    global committed scratch
    set channel [open $committed]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "edit '$from' not found in $committed"
    }
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

puts "lef.test: pins of the committed C2 LEF"
test committed {every C2 pin is on its track and edge} {
    lef_pins::check $committed C2 $pins
} {}
test moved {a copy with A moved one track right fails} {
    set path [edited moved.lef "RECT 0.860 0.000 1.060 0.845" "RECT 1.340 0.000 1.540 0.845"]
    expr {[llength [lef_pins::check $path C2 $pins]] > 0}
} 1
test moved-left {a copy with Q moved one track left fails} {
    set path [edited moved_left.lef "RECT 3.260 4.580 3.460 7.560" "RECT 2.780 4.580 2.980 7.560"]
    expr {[llength [lef_pins::check $path C2 $pins]] > 0}
} 1
test nudged {a copy with A moved by one 0.005 um grid step fails} {
    set path [edited nudged.lef "RECT 0.860 0.000 1.060 0.845" "RECT 0.865 0.000 1.065 0.845"]
    expr {[llength [lef_pins::check $path C2 $pins]] > 0}
} 1
test lifted {a copy with B lifted off the bottom edge by 0.005 um fails} {
    set path [edited lifted.lef "RECT 1.340 0.000 1.540 0.845" "RECT 1.340 0.005 1.540 0.845"]
    expr {[llength [lef_pins::check $path C2 $pins]] > 0}
} 1
test stray {a second A rect at the bottom edge off its track fails} {
    set path [edited stray.lef "RECT 0.860 0.000 1.060 0.845 ;" "RECT 0.860 0.000 1.060 0.845 ;
        RECT 2.780 0.000 2.980 0.845 ;"]
    lef_pins::check $path C2 $pins
} {{A: Metal2 at the bottom edge off its listed track (2.780 to 2.980)}}
test stray-top {an A rect at the top edge, where A has no pin, fails} {
    set path [edited stray_top.lef "RECT 0.860 0.000 1.060 0.845 ;" "RECT 0.860 0.000 1.060 0.845 ;
        RECT 2.780 6.715 2.980 7.560 ;"]
    lef_pins::check $path C2 $pins
} {{A: Metal2 at the top edge off its listed track (2.780 to 2.980)}}
test wrong-edge {a pin listed on the top edge but drawn at the bottom fails} {
    set table [string map {"Q       7 top" "Q       7 bottom"} $pins]
    expr {[llength [lef_pins::check $committed C2 $table]] > 0}
} 1
test missing {a missing LEF fails} -body {
    lef_pins::check [file join $scratch none.lef] C2 $pins
} -returnCodes error -match glob -result {no LEF at *}
test garbled {a garbled RECT line fails} -body {
    lef_pins::check [edited garbled.lef "RECT 0.860 0.000 1.060 0.845" "RECT 0.860 0.000 oops"] C2 $pins
} -returnCodes error -match glob -result {*cannot read RECT*}
test no-macro {a LEF without the macro fails} -body {
    lef_pins::check $committed NOCELL $pins
} -returnCodes error -match glob -result {*no macro NOCELL*}
cleanupTests
