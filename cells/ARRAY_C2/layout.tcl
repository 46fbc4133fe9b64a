# ARRAY_C2 layout

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib slice.tcl]
source [file join $slice::root cells C2 pins.tcl]

set slice_width $width
set h $template::height
slice::array_begin ARRAY_C2 [expr {2 * $slice_width}] [expr {2 * $h}]

# Two columns of two stacked C2 slices
foreach column {0 1} {
    foreach row {0 1} {
        slice::place C2 [expr {$column * $slice_width}] [expr {$row * $h}]
    }
}

# VDD strap in the left column, VSS strap in the right one
set x [expr {$template::power_column / 2.0}]
slice::strap $x [list $template::vdd_y [expr {$h + $template::vdd_y}]]
set x [expr {$slice_width + $template::power_column / 2.0}]
set vss_y [expr {$template::vss_top / 2.0}]
slice::strap $x [list $vss_y $h [expr {2 * $h - $vss_y}]]

# Ports on the slices' own metal; RESET_B only where its column meets the array edge
foreach column {0 1} {
    foreach row {0 1} {
        foreach {name track edge direction} $pins {
            set x [expr {$column * $slice_width + [template::track_x $track $slice_width]}]
            set y [expr {($edge eq "bottom" ? $row : $row + 1) * $h}]
            if {$name eq "RESET_B"} {
                if {($edge eq "bottom") != ($row == 0)} continue
                set port RESET_B_$column
            } else {
                set port ${name}_${column}_$row
            }
            slice::array_pin $port $x $y $edge $direction
        }
    }
}
slice::array_supply_pins

slice::finish
