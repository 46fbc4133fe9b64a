# ARRAY_C2 layout

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib slice.tcl]

set slice_width 3.84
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

# Ports on the slices' own metal
set track_a [template::track_x 2 $slice_width]
set track_b [template::track_x 3 $slice_width]
set track_r [template::track_x 4 $slice_width]
set track_q [template::track_x 7 $slice_width]
set edge 0.20
foreach column {0 1} {
    set left [expr {$column * $slice_width}]
    foreach row {0 1} {
        set bottom [expr {$row * $h}]
        set top [expr {$bottom + $h}]
        foreach {name track} [list A $track_a B $track_b] {
            set x [expr {$left + $track}]
            slice::pin ${name}_${column}_$row metal2 [expr {$x - 0.10}] $bottom [expr {$x + 0.10}] [expr {$bottom + $edge}] input
        }
        set x [expr {$left + $track_q}]
        slice::pin Q_${column}_$row metal2 [expr {$x - 0.10}] [expr {$top - $edge}] [expr {$x + 0.10}] $top output
    }
    set x [expr {$left + $track_r}]
    slice::pin RESET_B_$column metal2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $edge input
    slice::pin RESET_B_$column metal2 [expr {$x - 0.10}] [expr {2 * $h - $edge}] [expr {$x + 0.10}] [expr {2 * $h}] input
}
set array_width [expr {2 * $slice_width}]
slice::pin VDD metal1 0.08 [expr {$template::vdd_y - 0.24}] 0.40 [expr {$template::vdd_y + 0.24}] inout power
slice::pin VSS metal1 0.08 0 0.40 $template::vss_top inout ground

slice::finish
