# MUTEX2 layout

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib slice.tcl]
source [file join $slice::root cells MUTEX2 netlist.tcl]
source [file join $slice::root cells MUTEX2 pins.tcl]

# Draw a Metal1 lane at y between two x, 0.16 um high
proc lane {x1 x2 y} {
    slice::rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.08}] [expr {max($x1, $x2)}] [expr {$y + 0.08}]
}

# Join a filter source strip to a riser: a Via1 on the riser and a Metal1 strap to the strip
proc source_strap {riser source y} {
    slice::via1 $riser $y
    lane $riser $source $y
}

# Refuse a width under the least or over the most that the wiring below allows
proc check_width {devices bound limit reason} {
    foreach device $devices {
        set w [netlist::param MUTEX2 $device w]
        if {($bound eq "least" && $w < $limit - 1e-9) || ($bound eq "most" && $w > $limit + 1e-9)} {
            error "$device is $w um wide, but must be at $bound $limit um, because $reason"
        }
    }
}

slice::begin MUTEX2 $width
slice::frame

set ub [template::upper $template::pmos_top]
set ut [template::upper $template::nmos_bottom]
set vdd_bottom [expr {$template::vdd_y - $template::vdd_width / 2.0}]
set vss_bottom [template::upper $template::vss_top]
foreach {name variable} {R1 track_r1 R2 track_r2 G1 track_g1 G2 track_g2} {
    set $variable [template::track_x [slice::pin_track $pins $name] $width]
}

# Check the widths that the shared contacts and the lanes assume
set wn [slice::equal_widths MUTEX2 nR1 {nF1 nR2 nF2}]
set wp [slice::equal_widths MUTEX2 pR1 {pF1 pR2 pF2}]
check_width {nR1} least 0.30 "the stack shares contacts 0.255 um from each gate, and a dogbone would move them"
check_width {nR1} most 0.70 "the latch NMOS must stay 0.31 um below the NWell"
check_width {pR1} least 0.30 "the PMOS row shares contacts 0.255 um from each gate, and a dogbone would move them"
check_width {pR1} most 1.00 "the latch PMOS must stay inside its band"
check_width {pG1 pG2} least 0.30 "the filter PMOS hangs from the band edge, which a dogbone would overhang"
check_width {pG1 pG2} most 0.80 "the filter PMOS must keep a Metal1 space below the FB2 lane"
check_width {nG1 nG2} most 0.48 "the filter NMOS must keep a Metal1 space above the FB1 pad"

# Place the latch, NMOS FB1 s1 VSS s2 FB2 and PMOS VDD FB1 VDD FB2 VDD, on the gate columns R1 FB2 FB1 R2
set nb $template::nmos_bottom
set pt $template::pmos_top
set centre 2.16
for {set column 0} {$column <= 4} {incr column} {
    set at($column) [expr {$centre + ($column - 2) * 0.51}]
}
set column 0
foreach {nmos pmos} {nR1 pR1 nF1 pF1 nF2 pF2 nR2 pR2} {
    incr column
    set gate($column) [expr {$at([expr {$column - 1}]) + 0.255}]
    slice::transistor MUTEX2 $nmos $gate($column) $nb bottom
    slice::transistor MUTEX2 $pmos $gate($column) $pt top
}
set nt [expr {$nb + $wn}]
set pb [expr {$pt - $wp}]

# Join each gate across the gap, and the request gates down to their pads
set pad_y [expr {($template::pad_bottom + $template::pad_top) / 2.0}]
for {set column 1} {$column <= 4} {incr column} {
    set x $gate($column)
    slice::rect poly [expr {$x - 0.065}] [expr {$nt + 0.02}] [expr {$x + 0.065}] [expr {$pb - 0.02}]
}
foreach {track column} [list $track_r1 1 $track_r2 4] {
    set x $gate($column)
    slice::rect poly [expr {$x - 0.065}] $pad_y [expr {$x + 0.065}] [expr {$nb - 0.02}]
    slice::gate_pad $x $pad_y
    slice::via1 $track $pad_y
    slice::rect metal2 [expr {$track - 0.10}] 0 [expr {$track + 0.10}] [expr {$pad_y + 0.15}]
}

# Tie the NMOS foot to VSS and the PMOS sources to VDD
slice::rect metal1 [expr {$at(2) - 0.13}] [expr {$template::vss_top - 0.05}] [expr {$at(2) + 0.13}] [expr {$nb + 0.10}]
foreach column {0 2 4} {
    slice::rect metal1 [expr {$at($column) - 0.13}] [expr {$pt - 0.10}] \
        [expr {$at($column) + 0.13}] [expr {$vdd_bottom + 0.05}]
}

# Grow the stack nodes s1 and s2 upwards to the least Metal1 area
foreach column {1 3} {
    slice::rect metal1 [expr {$at($column) - 0.13}] [expr {$nb + 0.07}] [expr {$at($column) + 0.13}] [expr {max($nt - 0.07, $nb + 0.43)}]
}

# Raise FB1 and FB2 on Metal2 risers outside the NMOS drains
set riser1 [expr {$at(0) - 0.225}]
set riser2 [expr {$at(4) + 0.225}]
set drain_y [expr {$nb + 0.20}]
foreach {riser drain} [list $riser1 $at(0) $riser2 $at(4)] {
    lane $riser $drain $drain_y
    slice::via1 $riser $drain_y
}

# Pad the cross-coupled gates in the gap, which holds one Metal1 row when the PMOS fills its band
set gap_y 1.97
slice::gate_pad $gate(2) $gap_y
slice::gate_pad $gate(3) $gap_y

# Cross FB2 to its gate on Metal3, below the EN link track
slice::via_stack $gate(2) $gap_y
slice::via2 $riser2 $gap_y
slice::rect metal3 [expr {$gate(2) - 0.15}] [expr {$gap_y - 0.105}] [expr {$riser2 + 0.15}] [expr {$gap_y + 0.105}]

# Cross FB1 to its gate on Metal2 above the FB2 via stack, through its PMOS drain
set link1_y 2.65
slice::via1 $gate(3) $gap_y
slice::via1 $at(1) $link1_y
slice::rect metal1 [expr {$at(1) - 0.13}] [expr {$link1_y - 0.145}] [expr {$at(1) + 0.13}] [expr {$pt - 0.10}]
slice::rect metal2 [expr {$riser1 - 0.10}] [expr {$link1_y - 0.10}] [expr {$gate(3) + 0.10}] [expr {$link1_y + 0.10}]
slice::rect metal2 [expr {$gate(3) - 0.10}] [expr {$gap_y - 0.15}] [expr {$gate(3) + 0.10}] [expr {$link1_y + 0.10}]

# Link the FB2 PMOS drain to its riser above the FB1 crossing
set link2_y [expr {$pt - 0.15}]
slice::via1 $at(3) $link2_y
slice::rect metal1 [expr {$at(3) - 0.13}] [expr {$pt - 0.46}] [expr {$at(3) + 0.13}] [expr {$pt - 0.10}]
slice::rect metal2 [expr {$at(3) - 0.10}] [expr {$link2_y - 0.10}] [expr {$riser2 + 0.10}] [expr {$link2_y + 0.10}]

# Place the G2 filter on the FB1 side and the G1 filter on the FB2 side with their outputs inside, so
# that each PMOS source lies beside the riser that feeds it
set filter_left 1.62
set filter_right 2.70
set wpg1 [slice::transistor MUTEX2 pG1 $filter_right $ub bottom]
set wpg2 [slice::transistor MUTEX2 pG2 $filter_left $ub bottom]
set outline [expr {max(0.30, [netlist::param MUTEX2 nG1 w], [netlist::param MUTEX2 nG2 w])}]
set yn [expr {$ut - $outline / 2.0}]
set wng1 [slice::centred MUTEX2 nG1 $filter_right $yn]
set wng2 [slice::centred MUTEX2 nG2 $filter_left $yn]
foreach {x wpg wng} [list $filter_left $wpg2 $wng2 $filter_right $wpg1 $wng1] {
    slice::rect poly [expr {$x - 0.065}] [expr {$ub + $wpg + 0.02}] [expr {$x + 0.065}] [expr {$yn - $wng / 2.0 - 0.02}]
}
set source_p2 [expr {$filter_left - [slice::contact_distance $wpg2]}]
set source_p1 [expr {$filter_right + [slice::contact_distance $wpg1]}]
set source_n2 [expr {$filter_left - [slice::contact_distance $wng2]}]
set source_n1 [expr {$filter_right + [slice::contact_distance $wng1]}]

# Tie the filter NMOS sources to the top VSS rail
foreach x [list $source_n2 $source_n1] {
    slice::rect metal1 [expr {$x - 0.13}] $yn [expr {$x + 0.13}] [expr {$vss_bottom + 0.05}]
}

# Take G1 and G2 from both drains to the top edge, with each drain's Metal1 grown to its least area
set drain_p [expr {$ub + 0.19}]
foreach {track x pmos nmos} [list $track_g2 $filter_left pG2 nG2 $track_g1 $filter_right pG1 nG1] {
    set side [expr {$x < $track ? 1 : -1}]
    foreach {device y low high} [list $pmos $drain_p 0.18 0.18 $nmos $yn 0.14 0.22] {
        set drain [expr {$x + $side * [slice::contact_distance [netlist::param MUTEX2 $device w]]}]
        slice::rect metal1 [expr {min($drain - 0.13, $track - 0.105)}] [expr {$y - $low}] \
            [expr {max($drain + 0.13, $track + 0.105)}] [expr {$y + $high}]
        slice::via1 $track $y
    }
    slice::rect metal2 [expr {$track - 0.10}] [expr {$drain_p - 0.15}] [expr {$track + 0.10}] $template::height
}

# Feed FB1 to the G2 filter
set strap_y [expr {$ub + 0.17}]
source_strap $riser1 $source_p2 $strap_y

# Feed FB2 to the G1 filter
source_strap $riser2 $source_p1 $strap_y

# Cross again in the upper gap, FB2 on the lower lane to the G2 filter gate and FB1 on the upper
# lane to the G1 filter gate
set upper_low 5.35
set upper_high 5.85
lane $riser2 $filter_left $upper_low
slice::gate_pad $filter_left $upper_low
slice::via1 $riser2 $upper_low
lane $riser1 $filter_right $upper_high
slice::gate_pad $filter_right $upper_high
slice::via1 $riser1 $upper_high

# Run the risers from the NMOS drains to the upper lanes
slice::rect metal2 [expr {$riser1 - 0.10}] [expr {$drain_y - 0.15}] [expr {$riser1 + 0.10}] [expr {$upper_high + 0.15}]
slice::rect metal2 [expr {$riser2 - 0.10}] [expr {$drain_y - 0.15}] [expr {$riser2 + 0.10}] [expr {$upper_low + 0.15}]

# Name the latch nodes for the bench
foreach {name x} [list FB1 [expr {($riser1 + $at(0)) / 2.0}] FB2 [expr {($riser2 + $at(4)) / 2.0}]] {
    box values [expr {$x - 0.05}] [expr {$drain_y - 0.05}] [expr {$x + 0.05}] [expr {$drain_y + 0.05}]
    label $name c metal1
}

# Ports
foreach {name track edge direction} $pins {
    slice::edge_pin $name $track $edge $direction
}
slice::supply_pins

slice::finish
