# STG layout

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib slice.tcl]
source [file join $slice::root cells STG netlist.tcl]
source [file join $slice::root cells STG pins.tcl]
set stg_width $width
set stg_pins $pins
set stg_strip $strip
source [file join $slice::root cells C2 pins.tcl]
set c2_width $width
set c2_pins $pins
source [file join $slice::root cells C2A pins.tcl]
set c2a_width $width
set c2a_pins $pins
set width $stg_width
set pins $stg_pins

slice::begin STG $width

set h $template::height
set nb $template::nmos_bottom
set pt $template::pmos_top
set ub [template::upper $template::pmos_top]
set ut [template::upper $template::nmos_bottom]
set vdd_bottom [expr {$template::vdd_y - $template::vdd_width / 2.0}]
set vdd_top [expr {$template::vdd_y + $template::vdd_width / 2.0}]
set vss_bottom [template::upper $template::vss_top]

# Cores left to right after the inverter strip: input C2, latch C2 upside down, acknowledge C2A.
# The latch core is turned over so its inputs meet A and AOUT near the top edge and EN leaves at
# the bottom next to the link track.
set strip $stg_strip
set in_x $strip
set latch_x [expr {$in_x + $c2_width}]
set ack_x [expr {$latch_x + $c2_width}]
set right_x [expr {$ack_x + $c2a_width}]

# Frame the strip only, because tap contacts drawn again over a core misalign its cuts
slice::frame 0 $strip
if {abs($right_x - $width) > 1e-6} {
    error "the strip and the three cores are [format %.2f $right_x] um wide, not $width um"
}
slice::place C2 $in_x 0
slice::place C2 $latch_x $h v
slice::place C2A $ack_x 0

# Give the x of a core pin in the STG
proc core_x {x0 cell_width table name} {
    return [expr {$x0 + [template::track_x [slice::pin_track $table $name] $cell_width]}]
}
set in_a [core_x $in_x $c2_width $c2_pins A]
set in_b [core_x $in_x $c2_width $c2_pins B]
set in_q [core_x $in_x $c2_width $c2_pins Q]
set latch_a [core_x $latch_x $c2_width $c2_pins A]
set latch_b [core_x $latch_x $c2_width $c2_pins B]
set latch_q [core_x $latch_x $c2_width $c2_pins Q]
set ack_a [core_x $ack_x $c2a_width $c2a_pins A]
set ack_p [core_x $ack_x $c2a_width $c2a_pins P]
set ack_q [core_x $ack_x $c2a_width $c2a_pins Q]

# Draw an inverter: gate at x, source contact on the given side, drain on the other; return the drain x
proc inverter {pmos nmos x row source_side} {
    global nb pt ub ut vdd_bottom vdd_top vss_bottom
    set distance [slice::shared_distance STG $pmos $nmos]
    set source [expr {$source_side eq "left" ? $x - $distance : $x + $distance}]
    set drain [expr {$source_side eq "left" ? $x + $distance : $x - $distance}]
    if {$row eq "lower"} {
        set wp [slice::transistor STG $pmos $x $pt top]
        set wn [slice::transistor STG $nmos $x $nb bottom]
        slice::rect poly [expr {$x - 0.065}] [expr {$nb + $wn + 0.02}] [expr {$x + 0.065}] [expr {$pt - $wp - 0.02}]
        slice::rect metal1 [expr {$source - 0.13}] [expr {$pt - 0.20}] [expr {$source + 0.13}] [expr {$vdd_bottom + 0.05}]
        slice::rect metal1 [expr {$source - 0.13}] [expr {$template::vss_top - 0.05}] [expr {$source + 0.13}] [expr {$nb + 0.20}]
        set p_drain [expr {$pt - $wp / 2.0}]
        set n_drain [expr {$nb + $wn / 2.0}]
    } else {
        set wp [slice::transistor STG $pmos $x $ub bottom]
        set wn [slice::transistor STG $nmos $x $ut top]
        slice::rect poly [expr {$x - 0.065}] [expr {$ub + $wp + 0.02}] [expr {$x + 0.065}] [expr {$ut - $wn - 0.02}]
        slice::rect metal1 [expr {$source - 0.13}] [expr {$vdd_top - 0.05}] [expr {$source + 0.13}] [expr {$ub + 0.20}]
        slice::rect metal1 [expr {$source - 0.13}] [expr {$ut - 0.20}] [expr {$source + 0.13}] [expr {$vss_bottom + 0.05}]
        set p_drain [expr {$ub + $wp / 2.0}]
        set n_drain [expr {$ut - $wn / 2.0}]
    }
    slice::via1 $drain $p_drain
    slice::via1 $drain $n_drain
    return [list $drain [expr {min($p_drain, $n_drain)}] [expr {max($p_drain, $n_drain)}]]
}

# Drop a Via2 whose Metal3 landing runs along y, to keep a Metal3 space from a landing beside it
proc via2_upright {x y} {
    slice::rect metal2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    slice::rect metal3 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    slice::rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Drop a stack from Metal2 to Metal4, or to Metal5
proc stack {x y {top 4}} {
    slice::via2 $x $y
    slice::via3 $x $y
    if {$top == 5} {
        slice::via4 $x $y
    }
}

# Strip inverters: AOUT to AOUTB and ENRB to ROUT in the upper row on a shared source, ENR to ENRB in
# the lower row. ROUT ends 0.25 um inside the strip, because the input core's bridge gate inverter
# is at its left edge.
set aout_gate 2.62
set rout_gate [expr {$aout_gate + 0.51}]
set enr_gate 3.64
lassign [inverter pAOUTB nAOUTB $aout_gate upper right] aoutb_x aoutb_low aoutb_high
lassign [inverter pENRB nENRB $enr_gate lower left] enrb_x enrb_low enrb_high
lassign [inverter pROUT nROUT $rout_gate upper left] rout_x rout_low rout_high
foreach name {RIN AIN RESET_B} {
    set track_[string tolower $name] [template::track_x [slice::pin_track $pins $name] $width]
}
set gap_pad 5.60
set low_pad 2.02

# RESET_B through the strip, and over the top to the input core's reset strip
set reset_top 6.865
slice::rect metal2 [expr {$track_reset_b - 0.10}] 0 [expr {$track_reset_b + 0.10}] $h
slice::via2 $track_reset_b $reset_top
slice::rect metal3 [expr {$track_reset_b - 0.15}] [expr {$reset_top - 0.105}] [expr {$in_x + 1.92}] [expr {$reset_top + 0.105}]

# RIN up its track, along the lower row and down to the input core's B
set rin_y 2.05
set core_y 0.70
slice::rect metal2 [expr {$track_rin - 0.10}] 0 [expr {$track_rin + 0.10}] [expr {$rin_y + 0.15}]
slice::via2 $track_rin $rin_y
slice::rect metal3 [expr {$track_rin - 0.15}] [expr {$rin_y - 0.105}] [expr {$in_b + 0.15}] [expr {$rin_y + 0.105}]
slice::via3 $in_b $rin_y
slice::rect metal4 [expr {$in_b - 0.10}] $core_y [expr {$in_b + 0.10}] $rin_y
stack $in_b $core_y

# ENR from its link track to the lower gate pad
set enr_x $aout_gate
slice::gate_pad $enr_gate $low_pad
slice::via1 $enr_x $low_pad
slice::rect metal1 $enr_x [expr {$low_pad - 0.08}] $enr_gate [expr {$low_pad + 0.08}]
slice::via2 $enr_x $template::link_enr
slice::rect metal2 [expr {$enr_x - 0.10}] [expr {$low_pad - 0.15}] [expr {$enr_x + 0.10}] [expr {$template::link_enr + 0.15}]

# ENRB up to the upper gate pad, and over the VSS rail to the input core's A
set enrb_y 0.20
slice::gate_pad $rout_gate $gap_pad
slice::via1 $enrb_x $gap_pad
slice::rect metal1 $rout_gate [expr {$gap_pad - 0.08}] $enrb_x [expr {$gap_pad + 0.08}]
slice::rect metal2 [expr {$enrb_x - 0.10}] [expr {$enrb_y - 0.15}] [expr {$enrb_x + 0.10}] [expr {$gap_pad + 0.15}]
slice::via2 $enrb_x $enrb_y
slice::via2 $in_a $enrb_y
slice::rect metal3 [expr {$enrb_x - 0.15}] [expr {$enrb_y - 0.105}] [expr {$in_a + 0.15}] [expr {$enrb_y + 0.105}]

# ROUT up to the top edge on the RIN track
set top_y 7.30
slice::rect metal2 [expr {$rout_x - 0.10}] [expr {$rout_low - 0.15}] [expr {$rout_x + 0.10}] [expr {$top_y + 0.15}]
slice::via2 $rout_x $top_y
slice::via2 $track_rin $top_y
slice::rect metal3 [expr {$track_rin - 0.15}] [expr {$top_y - 0.105}] [expr {$rout_x + 0.15}] [expr {$top_y + 0.105}]
slice::rect metal2 [expr {$track_rin - 0.13}] [expr {$top_y - 0.35}] [expr {$track_rin + 0.13}] $h

# AOUT down its track to the first column's gate pad
slice::rect metal2 [expr {$track_ain - 0.10}] [expr {$gap_pad - 0.15}] [expr {$track_ain + 0.10}] $h
slice::gate_pad $aout_gate $gap_pad
slice::via1 $track_ain $gap_pad
slice::rect metal1 $track_ain [expr {$gap_pad - 0.08}] $aout_gate [expr {$gap_pad + 0.08}]

# AOUTB along the upper row and up to the latch core's B
set aoutb_y 5.55
set latch_in_y 6.87
slice::rect metal2 [expr {$aoutb_x - 0.10}] [expr {$aoutb_low - 0.15}] [expr {$aoutb_x + 0.10}] [expr {$aoutb_high + 0.15}]
slice::via2 $aoutb_x $aoutb_y
slice::rect metal3 [expr {$aoutb_x - 0.15}] [expr {$aoutb_y - 0.105}] [expr {$latch_b + 0.15}] [expr {$aoutb_y + 0.105}]
slice::via3 $latch_b $aoutb_y
slice::rect metal4 [expr {$latch_b - 0.10}] $aoutb_y [expr {$latch_b + 0.10}] $latch_in_y
stack $latch_b $latch_in_y

# A from the input core's Q: across the top to the latch core, and along the upper row to the acknowledge core
slice::via2 $in_q $top_y
via2_upright $latch_a $top_y
slice::rect metal3 [expr {$in_q - 0.15}] [expr {$top_y - 0.105}] [expr {$latch_a + 0.105}] [expr {$top_y + 0.105}]
set a_y 4.90
slice::via2 $in_q $a_y
slice::via2 $ack_a $a_y
slice::rect metal3 [expr {$in_q - 0.15}] [expr {$a_y - 0.105}] [expr {$ack_a + 0.15}] [expr {$a_y + 0.105}]

# RESET_B of the latch core joined to the input core's riser on the lower row
set riser_offset 4.10
set reset_y 1.83
set in_riser [expr {$in_x + $riser_offset}]
set latch_riser [expr {$latch_x + $riser_offset}]
slice::via2 $in_riser $reset_y
slice::via2 $latch_riser $reset_y
slice::rect metal3 [expr {$in_riser - 0.15}] [expr {$reset_y - 0.105}] [expr {$latch_riser + 0.15}] [expr {$reset_y + 0.105}]

# EN from the latch core's Q onto its link track, ENR from its link track to the acknowledge core's P
slice::via2 $latch_q $template::link_en
slice::rect metal3 [expr {$latch_q - 0.15}] [expr {$template::link_en - 0.105}] $width [expr {$template::link_en + 0.105}]
slice::via2 $ack_p $template::link_enr
slice::rect metal3 [expr {$enr_x - 0.15}] [expr {$template::link_enr - 0.105}] $width [expr {$template::link_enr + 0.105}]

# AIN from the acknowledge core's Q down, over the cores on Metal5 and down its track
set ain_y 1.00
slice::rect metal2 [expr {$ack_q - 0.10}] [expr {$ain_y - 0.15}] [expr {$ack_q + 0.10}] 5.565
stack $ack_q $ain_y 5
stack $track_ain $ain_y 5
slice::rect metal5 [expr {$track_ain - 0.15}] [expr {$ain_y - 0.10}] [expr {$ack_q + 0.15}] [expr {$ain_y + 0.10}]
slice::rect metal2 [expr {$track_ain - 0.10}] 0 [expr {$track_ain + 0.10}] [expr {$ain_y + 0.15}]

# Ports, with Metal2 under the pins that sit on a core's own metal
foreach {name track edge direction} $pins {
    set x [template::track_x $track $width]
    set y1 [expr {$edge eq "bottom" ? 0 : $h - 0.20}]
    slice::rect metal2 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] [expr {$y1 + 0.20}]
    slice::edge_pin $name $track $edge $direction
}
foreach {name y direction} $links {
    slice::pin $name metal3 [expr {$width - 0.20}] [expr {$y - 0.105}] $width [expr {$y + 0.105}] $direction
}
slice::supply_pins

slice::finish
