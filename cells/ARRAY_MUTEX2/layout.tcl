# ARRAY_MUTEX2 layout

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib slice.tcl]
source [file join $slice::root cells ARRAY_MUTEX2 netlist.tcl]
source [file join $slice::root cells C2 pins.tcl]
set c2_pins $pins
set widths [dict create C2 $width]
source [file join $slice::root cells MUTEX2 pins.tcl]
set mutex2_pins $pins
dict set widths MUTEX2 $width

set column_x [list 0 [dict get $widths C2] [expr {[dict get $widths C2] + [dict get $widths MUTEX2]}]]
set h $template::height
slice::array_begin ARRAY_MUTEX2 [expr {[lindex $column_x 2] + [dict get $widths C2]}] [expr {2 * $h}]

# Place the slices by column and row
foreach {column row cell} $slices {
    slice::place $cell [lindex $column_x $column] [expr {$row * $h}]
}

# Join the VSS rails in the power column of column 0 and the VDD rails in that of column 1
set vss_y [expr {$template::vss_top / 2.0}]
set x [expr {$template::power_column / 2.0}]
slice::strap $x [list $vss_y $h [expr {2 * $h - $vss_y}]]
set x [expr {[lindex $column_x 1] + $template::power_column / 2.0}]
slice::strap $x [lmap row {0 1} {expr {$row * $h + $template::vdd_y}}]

# Label the ports on the slices' own metal; RESET_B only where its column meets the array's bottom edge
foreach {column row cell} $slices {
    set width [dict get $widths $cell]
    set table [expr {$cell eq "MUTEX2" ? $mutex2_pins : $c2_pins}]
    foreach {name track edge direction} $table {
        set x [expr {[lindex $column_x $column] + [template::track_x $track $width]}]
        set y [expr {($edge eq "bottom" ? $row : $row + 1) * $h}]
        if {$name eq "RESET_B"} {
            if {$edge ne "bottom" || $row != 0} continue
            set port RESET_B_$column
        } else {
            set port ${name}_${column}_$row
        }
        slice::array_pin $port $x $y $edge $direction
    }
}
slice::array_supply_pins

slice::finish
