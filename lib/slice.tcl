# Slice drawing procedures for Magic

set slice_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $slice_root tech template.tcl]
source [file join $slice_root lib netlist.tcl]

namespace eval slice {
    variable root $::slice_root
    variable cell {}
    variable width 0
    variable height 0
    variable abstract 1
    variable ports {}
    variable devices {}
    variable composed 0
}

# Open a new slice
proc slice::begin {name width} {
    template::check_width $width
    open_cell $name $width $template::height 1
}

# Open an array of slices read from build/mag
proc slice::array_begin {name width height} {
    open_cell $name $width $height 0
}

# Start an empty cell in build/mag; random seed 1 keeps the device cell names fixed
proc slice::open_cell {name width height abstract} {
    variable root
    random seed 1
    set slice::cell $name
    set slice::width $width
    set slice::height $height
    set slice::abstract $abstract
    set slice::ports {}
    set slice::devices {}
    set slice::composed 0
    file mkdir [file join $root build mag]
    cd [file join $root build mag]
    file delete $name.mag
    load $name -silent
    drop_startup_cell
    box values 0 0 0 0
}

# Give the track of a pin from a table of name, track, edge and direction
proc slice::pin_track {pins name} {
    foreach {pin track edge direction} $pins {
        if {$pin eq $name} {
            return $track
        }
    }
    error "no pin $name in the pin table"
}

# Remove Magic's unnamed start-up cell, which writeall would try to save
proc slice::drop_startup_cell {} {
    if {[lsearch -exact [cellname list allcells] (UNNAMED)] >= 0} {
        cellname delete (UNNAMED)
    }
}

# Place a slice by its lower-left corner, or upside down (v) by its upper-left corner
proc slice::place {name x y {orientation 0}} {
    variable root
    if {![file exists [file join $root build mag $name.mag]]} {
        error "slice $name is not built; run make cell CELL=$name first"
    }
    if {$orientation ni {0 v}} {
        error "slice $name: orientation $orientation is neither 0 nor v"
    }
    set slice::composed 1
    box values 0 0 0 0
    getcell $name $orientation child 0 0 parent $x $y
}

# Vertical Metal2 power strap with a Via1 on each rail it joins
proc slice::strap {x ys} {
    set ys [lsort -real $ys]
    rect metal2 [expr {$x - 0.10}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.10}] [expr {[lindex $ys end] + 0.15}]
    foreach y $ys {
        via1 $x $y
    }
}

# Paint a rectangle in um
proc slice::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place a kit transistor by the centre of its diffusion
proc slice::device {model w x y} {
    variable cell
    variable devices

    # Prefix each device cell with the slice name, because every slice starts from the same random
    # seed and a device cell of another slice with the same name but another width would replace it
    if {[dict exists $devices $model $w]} {
        set name [dict get $devices $model $w]
    } else {
        set made [magic::gencell_makecell sg13g2::$model w $w l $netlist::length nf 1 m 1 \
            guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
        set name ${cell}_$made
        cellname rename $made $name
        dict set devices $model $w $name
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent $x $y
    return $name
}

# Give the distance from a gate to its source and drain contacts. The kit's generator puts a device
# narrower than a contact and its surround (0.30 um) on a dogbone, with the contacts 0.03 um further out.
proc slice::contact_distance {w} {
    if {![string is double -strict $w] || $w <= 0} {
        error "width \"$w\" is not a plain width above zero in um"
    }
    if {$w < 0.30 - 1e-9} {
        return 0.285
    }
    return 0.255
}

# Place one transistor of a netlist cell with its diffusion edge on a band
proc slice::transistor {cell device x edge side} {
    set model [netlist::param $cell $device model]
    set w [netlist::param $cell $device w]
    if {$side eq "bottom"} {
        set y [expr {$edge + $w / 2.0}]
    } else {
        set y [expr {$edge - $w / 2.0}]
    }
    slice::device $model $w $x $y
    return $w
}

# Give the contact distance of a PMOS and an NMOS that share their contact columns, refusing a pair
# of which one is on a dogbone and the other is not
proc slice::shared_distance {cell pmos nmos} {
    set distance [contact_distance [netlist::param $cell $pmos w]]
    if {$distance != [contact_distance [netlist::param $cell $nmos w]]} {
        error "$pmos and $nmos must both be at least or both under 0.30 um wide, because they share their contact columns"
    }
    return $distance
}

# Place one transistor of a netlist cell by the centre of its channel
proc slice::centred {cell device x y} {
    set w [netlist::param $cell $device w]
    slice::device [netlist::param $cell $device model] $w $x $y
    return $w
}

# Drop a Via1 with its Metal1 and Metal2 landing
proc slice::via1 {x y} {
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Drop a Via2 with its Metal2 and Metal3 landing
proc slice::via2 {x y} {
    rect metal2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Drop a Via3 with its Metal3 and Metal4 landing, both grown to their least area
proc slice::via3 {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Drop a Via4 with its Metal4 and Metal5 landing, both grown to their least area
proc slice::via4 {x y} {
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal5 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via4 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Drop a Via1 and a Via2 on top of it, from Metal1 to Metal3, with Metal2 grown to its least area
proc slice::via_stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
}

# Gate contact with its poly and Metal1 pads
proc slice::gate_pad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Rails, ties and wells of both rows from x1 to x2, by default the whole slice; Magic derives pSD
# from the tie and PMOS diffusion
proc slice::frame {{x1 0} {x2 ""}} {
    variable width
    if {$x2 eq ""} {
        set x2 $width
    }
    set h $template::height
    set vt $template::vss_top
    set dy [expr {$template::vdd_width / 2.0}]

    # Supply rails
    rect metal1 $x1 0 $x2 $vt
    rect metal1 $x1 [expr {$h - $vt}] $x2 $h
    rect metal1 $x1 [expr {$template::vdd_y - $dy}] $x2 [expr {$template::vdd_y + $dy}]

    # Substrate ties under both VSS rails
    foreach {bottom top} [list $template::ptap_bottom $template::ptap_top \
            [template::upper $template::ptap_top] [template::upper $template::ptap_bottom]] {
        set t1 [expr {$x1 + $template::ptap_inset}]
        set t2 [expr {$x2 - $template::ptap_inset}]
        rect psd $t1 $bottom $t2 $top
        rect psc [expr {$t1 + 0.07}] [expr {$bottom + 0.07}] [expr {$t2 - 0.07}] [expr {$top - 0.07}]
    }

    # NWell band and its tie under VDD
    rect nwell $x1 $template::nwell_bottom $x2 $template::nwell_top
    set t1 [expr {$x1 + $template::ntap_inset}]
    set t2 [expr {$x2 - $template::ntap_inset}]
    rect nsd $t1 $template::ntap_bottom $t2 $template::ntap_top
    rect nsc [expr {$t1 + 0.07}] [expr {$template::ntap_bottom + 0.07}] \
        [expr {$t2 - 0.07}] [expr {$template::ntap_top - 0.07}]
}

# Label a port on metal in the top cell
proc slice::pin {name layer x1 y1 x2 y2 {direction inout} {use signal}} {
    variable ports
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    if {[dict exists $ports $name]} {
        set index [dict get $ports $name]
    } else {
        set index [expr {[dict size $ports] + 1}]
        dict set ports $name $index
    }
    port make $index
    port class $direction
    port use $use
}

# Label a Metal2 pin where its track meets the bottom or top edge
proc slice::edge_pin {name track edge direction} {
    variable width
    variable height
    set x [template::track_x $track $width]
    switch -- $edge {
        bottom {set y1 0}
        top {set y1 [expr {$height - 0.20}]}
        default {error "pin $name: edge $edge is neither bottom nor top"}
    }
    pin $name metal2 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] [expr {$y1 + 0.20}] $direction
}

# Label a slice's Metal2 pin on an array, at the y of the slice edge that carries it
proc slice::array_pin {name x y edge direction} {
    set y1 [expr {$edge eq "bottom" ? $y : $y - 0.20}]
    pin $name metal2 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] [expr {$y1 + 0.20}] $direction
}

# Label an array's supplies on the lowest rails of its power column, which its straps join to the rest
proc slice::array_supply_pins {} {
    set dy [expr {$template::vdd_width / 2.0}]
    set x2 [expr {$template::power_column - 0.08}]
    pin VDD metal1 0.08 [expr {$template::vdd_y - $dy}] $x2 [expr {$template::vdd_y + $dy}] inout power
    pin VSS metal1 0.08 0 $x2 $template::vss_top inout ground
}

# Refuse devices that are not as wide as the one whose contacts they share
proc slice::equal_widths {cell reference devices} {
    set w [netlist::param $cell $reference w]
    foreach device $devices {
        if {[netlist::param $cell $device w] != $w} {
            error "$device shares contacts with $reference and must be as wide"
        }
    }
    return $w
}

# Label the three rails inside the power column
proc slice::supply_pins {} {
    set h $template::height
    set vt $template::vss_top
    set dy [expr {$template::vdd_width / 2.0}]
    set x2 [expr {$template::power_column - 0.08}]
    pin VDD metal1 0.08 [expr {$template::vdd_y - $dy}] $x2 [expr {$template::vdd_y + $dy}] inout power
    pin VSS metal1 0.08 0 $x2 $vt inout ground
    pin VSS metal1 0.08 [expr {$h - $vt}] $x2 $h inout ground
}

# Save the layout, its GDS and its LEF
proc slice::finish {} {
    variable cell
    variable width
    variable height
    variable abstract
    variable root
    select top cell
    property FIXED_BBOX "0 0 $width $height"

    # Save only the cells drawn here: writing the placed slices and their device cells again drops
    # their magscale line, and the next array then reads every device at half size
    if {$abstract && !$slice::composed} {
        writeall force
    } elseif {$abstract} {
        set own {}
        dict for {model widths} $slice::devices {
            lappend own {*}[dict values $widths]
        }
        writeall force $cell {*}$own
    } else {
        save $cell
    }
    foreach folder {gds lef} {
        file mkdir [file join $root build $folder]
    }
    gds write [file join $root build gds $cell.gds]

    # Write an abstract for slices only; arrays serve the abutment checks
    if {$abstract} {
        lef write [file join $root build lef $cell.lef]
    }
    puts "slice: $cell written, [format %.2f $width] x [format %.2f $height] um"
}
