# Slice template

namespace eval template {
    variable grid        0.48
    variable site_width  0.48
    variable site_height 3.78
    variable height      7.56
    variable bit_width   2.88

    # Rails on Metal1, lower row; the upper row mirrors about height / 2
    variable vss_top     0.36
    variable vdd_y       3.78
    variable vdd_width   0.48

    # Substrate and well ties
    variable ptap_bottom 0.11
    variable ptap_top    0.41
    variable ptap_inset  0.19
    variable ntap_bottom 3.63
    variable ntap_top    3.93
    variable ntap_inset  0.24

    # Wells and device bands, lower row
    variable nwell_bottom 1.97
    variable nwell_top    5.59
    variable nmos_bottom  0.96
    variable nmos_top     1.66
    variable pmos_bottom  2.28
    variable pmos_top     3.28

    # Gate pad row under the NMOS band
    variable pad_bottom  0.54
    variable pad_top     0.85

    # Power reserve column
    variable power_column 0.48

    # Metal2 tracks by signal
    variable track_reset 4
    variable track_req   2
    variable track_ack   3

    # Metal3 link tracks, y of the centre line
    variable link_en  2.52
    variable link_enr 3.00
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

# Mirror a lower-row y into the upper row
proc template::upper {y} {
    variable height
    return [expr {$height - $y}]
}
