# ARRAY_STG layout

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib slice.tcl]
source [file join $slice::root cells STG pins.tcl]
set stg_width $width
set stg_pins $pins
set stg_strip $strip
source [file join $slice::root cells C2 pins.tcl]
set c2_width $width

set h $template::height
slice::array_begin ARRAY_STG $stg_width [expr {2 * $h}]

# Two stages, one on the other
foreach row {0 1} {
    slice::place STG 0 [expr {$row * $h}]
}

# VDD strap in the power column, VSS strap in that of the latch core, because the strip's ENRB runs
# beside the input core's
set x [expr {$template::power_column / 2.0}]
slice::strap $x [list $template::vdd_y [expr {$h + $template::vdd_y}]]
set x [expr {$stg_strip + $c2_width + $template::power_column / 2.0}]
set vss_y [expr {$template::vss_top / 2.0}]
slice::strap $x [list $vss_y $h [expr {2 * $h - $vss_y}]]

# Channel pins where they meet the array edge, links of both rows at the right edge
foreach {name track edge direction} $stg_pins {
    set x [template::track_x $track $stg_width]
    if {$edge eq "bottom"} {
        if {$name eq "RESET_B"} {
            slice::array_pin RESET_B $x 0 bottom $direction
        } else {
            slice::array_pin ${name}_0 $x 0 bottom $direction
        }
    } elseif {$name ne "RESET_B"} {
        slice::array_pin ${name}_1 $x [expr {2 * $h}] top $direction
    }
}
foreach row {0 1} {
    foreach {name y direction} $links {
        set y [expr {$row * $h + $y}]
        slice::pin ${name}_$row metal3 [expr {$stg_width - 0.20}] [expr {$y - 0.105}] $stg_width [expr {$y + 0.105}] $direction
    }
}
slice::array_supply_pins

slice::finish
