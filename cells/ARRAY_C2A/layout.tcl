# ARRAY_C2A layout

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib slice.tcl]
source [file join $slice::root cells ARRAY_C2A netlist.tcl]
source [file join $slice::root cells C2 pins.tcl]
set c2_pins $pins
set widths [dict create C2 $width]
source [file join $slice::root cells C2A pins.tcl]
set c2a_pins $pins
dict set widths C2A $width

set column_x [list 0 [dict get $widths C2] [expr {[dict get $widths C2] + [dict get $widths C2A]}]]
set h $template::height
slice::array_begin ARRAY_C2A [expr {[lindex $column_x 2] + [dict get $widths C2]}] [expr {3 * $h}]

# Slices by column and row
foreach {column row cell} $slices {
    slice::place $cell [lindex $column_x $column] [expr {$row * $h}]
}

# VSS strap in the power column of column 0, VDD strap in that of column 1; both run through all rows
set vss_y [expr {$template::vss_top / 2.0}]
set x [expr {$template::power_column / 2.0}]
slice::strap $x [list $vss_y $h [expr {2 * $h}] [expr {3 * $h - $vss_y}]]
set x [expr {[lindex $column_x 1] + $template::power_column / 2.0}]
slice::strap $x [lmap row {0 1 2} {expr {$row * $h + $template::vdd_y}}]

# Ports on the slices' own metal; RESET_B of column 0 only where it meets the array edge
foreach {column row cell} $slices {
    set width [dict get $widths $cell]
    set table [expr {$cell eq "C2A" ? $c2a_pins : $c2_pins}]
    foreach {name track edge direction} $table {
        set x [expr {[lindex $column_x $column] + [template::track_x $track $width]}]
        set y [expr {($edge eq "bottom" ? $row : $row + 1) * $h}]
        if {$name eq "RESET_B"} {
            if {$edge ne "bottom"} continue
            if {$column == 0} {
                if {$row != 0} continue
                set port RESET_B_0
            } else {
                set port RESET_B_${column}_$row
            }
        } else {
            set port ${name}_${column}_$row
        }
        slice::array_pin $port $x $y $edge $direction
    }
}
slice::array_supply_pins

slice::finish
