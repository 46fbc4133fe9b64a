# LEF pin placement check

source [file join [file dirname [file dirname [file normalize [info script]]]] tech template.tcl]

namespace eval lef_pins {}

# Read the size and the Metal2 rectangles of every pin of one macro
proc lef_pins::read {path macro} {
    if {![file readable $path]} {
        error "no LEF at $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set inside 0
    set pin {}
    set layer {}
    set size {}
    set rects [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [string map {; ""} [string trim $line]]
        switch -glob -- $words {
            "MACRO *" {set inside [expr {[lindex $words 1] eq $macro}]}
            "END $macro" {set inside 0}
        }
        if {!$inside} continue
        switch -glob -- $words {
            "SIZE *" {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 1]]
                        || ![string is double -strict [lindex $words 3]]} {
                    error "$path:$number: cannot read SIZE line '$line'"
                }
                set size [list [lindex $words 1] [lindex $words 3]]
            }
            "PIN *" {set pin [lindex $words 1]; dict set rects $pin {}}
            "OBS" {set pin {}}
            "END *" {if {[lindex $words 1] eq $pin} {set pin {}}}
            "LAYER *" {set layer [lindex $words 1]}
            "RECT *" {
                if {$pin eq "" || $layer ne "Metal2"} continue
                set numbers [lrange $words 1 end]
                if {[llength $numbers] != 4} {
                    error "$path:$number: cannot read RECT line '$line'"
                }
                foreach value $numbers {
                    if {![string is double -strict $value]} {
                        error "$path:$number: cannot read RECT line '$line'"
                    }
                }
                dict lappend rects $pin $numbers
            }
        }
    }
    if {$size eq ""} {
        error "$path: no macro $macro with a SIZE"
    }
    return [dict create size $size rects $rects]
}

# Compare the pins with a table of name, track, edge and direction; return the faults
proc lef_pins::check {path macro table} {
    set abstract [read $path $macro]
    lassign [dict get $abstract size] width height
    set rects [dict get $abstract rects]
    set faults {}
    set tolerance 0.0005

    # Every listed pin on its track at its edge
    set listed {}
    foreach {name track edge direction} $table {
        lappend listed $name
        set x [template::track_x $track $width]
        if {![dict exists $rects $name]} {
            lappend faults "$name: no such pin"
            continue
        }
        set found 0
        foreach rect [dict get $rects $name] {
            lassign $rect x1 y1 x2 y2
            set centre [expr {($x1 + $x2) / 2.0}]
            set at_edge [expr {$edge eq "bottom" ? abs($y1) < $tolerance : abs($y2 - $height) < $tolerance}]
            if {abs($centre - $x) < $tolerance && $at_edge} {
                set found 1
            }
        }
        if {!$found} {
            lappend faults "$name: no Metal2 on track $track (x = $x) at the $edge edge"
        }
    }

    # No pin metal at an edge that the table does not give it
    dict for {name list} $rects {
        foreach rect $list {
            lassign $rect x1 y1 x2 y2
            foreach {edge touches} [list bottom [expr {abs($y1) < $tolerance}] top [expr {abs($y2 - $height) < $tolerance}]] {
                if {!$touches} continue
                set allowed 0
                foreach {pin track side direction} $table {
                    set x [template::track_x $track $width]
                    if {$pin eq $name && $side eq $edge && abs(($x1 + $x2) / 2.0 - $x) < $tolerance} {
                        set allowed 1
                    }
                }
                if {!$allowed} {
                    lappend faults "$name: Metal2 at the $edge edge off its listed track ($x1 to $x2)"
                }
            }
        }
    }
    return $faults
}
