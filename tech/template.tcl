# Slice template

namespace eval template {
    variable grid        0.48
    variable site_width  0.48
    variable site_height 3.78
    variable height      7.56
    variable bit_width   2.88

    # Rails on Metal1
    variable vss_inside  0.38
    variable vdd_width   0.48
    variable vdd_y       3.78

    # Wells and implants
    variable nwell_bottom 1.95
    variable nwell_top    5.61

    # Power reserve column
    variable power_column 0.48

    # Metal2 tracks by signal
    variable track_reset 2
    variable track_req   3
    variable track_ack   4
}

# Check a slice width against the grid
proc template::check_width {width} {
    variable grid
    set steps [expr {$width / $grid}]
    if {abs($steps - round($steps)) > 1e-6 || $width <= 0} {
        error "slice width $width um is not a multiple of $grid um"
    }
    return [expr {int(round($steps))}]
}

# Give the x of a track, refusing the slice edges
proc template::track_x {k width} {
    variable grid
    set steps [check_width $width]
    if {$k <= 0 || $k >= $steps} {
        error "track $k lies on or outside the edge of a slice $width um wide"
    }
    return [expr {$k * $grid}]
}
