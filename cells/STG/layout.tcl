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

# Frame the two strips only, because tap contacts drawn again over a core misalign its cuts
slice::frame 0 $strip
slice::frame $right_x $width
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
foreach name {RIN AIN RESET_B} {
    set track_[string tolower $name] [template::track_x [slice::pin_track $pins $name] $width]
}
if {abs($track_rin - $in_a) > 1e-6 || abs($track_reset_b - [core_x $in_x $c2_width $c2_pins RESET_B]) > 1e-6} {
    error "RIN and RESET_B must lie on the input core's A and RESET_B tracks"
}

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

# Strip inverters: ENR to ENRB in the lower row, ENRB to ROUT in the upper row
set gate 1.20
lassign [inverter pENRB nENRB $gate lower left] enrb_x enrb_low enrb_high
lassign [inverter pROUT nROUT $gate upper right] rout_x rout_low rout_high

# ENR from its link track down to the lower gate pad
set enr_x 0.66
set enr_pad 2.02
slice::gate_pad $gate $enr_pad
slice::via1 $enr_x $enr_pad
slice::rect metal1 $enr_x [expr {$enr_pad - 0.08}] $gate [expr {$enr_pad + 0.08}]
slice::via2 $enr_x $template::link_enr
slice::rect metal2 [expr {$enr_x - 0.10}] [expr {$enr_pad - 0.15}] [expr {$enr_x + 0.10}] [expr {$template::link_enr + 0.15}]

# ENRB up to the upper gate pad, and along the bottom to the input core's B
set rout_pad 5.60
set bottom_y 0.62
slice::gate_pad $gate $rout_pad
slice::via1 $enrb_x $rout_pad
slice::rect metal1 $gate [expr {$rout_pad - 0.08}] $enrb_x [expr {$rout_pad + 0.08}]
slice::rect metal2 [expr {$enrb_x - 0.10}] [expr {$bottom_y - 0.15}] [expr {$enrb_x + 0.10}] [expr {$rout_pad + 0.15}]
slice::via2 $enrb_x $bottom_y
slice::via2 $in_b $bottom_y
slice::rect metal3 [expr {$enrb_x - 0.15}] [expr {$bottom_y - 0.105}] [expr {$in_b + 0.15}] [expr {$bottom_y + 0.105}]

# ROUT over the top edge to its pin above the input core's A
set top_y 7.30
slice::rect metal2 [expr {$rout_x - 0.10}] [expr {$rout_low - 0.15}] [expr {$rout_x + 0.10}] [expr {$top_y + 0.15}]
slice::via2 $rout_x $top_y
slice::via2 $track_rin $top_y
slice::rect metal3 [expr {$rout_x - 0.15}] [expr {$top_y - 0.105}] [expr {$track_rin + 0.15}] [expr {$top_y + 0.105}]
slice::rect metal2 [expr {$track_rin - 0.13}] [expr {$top_y - 0.35}] [expr {$track_rin + 0.13}] $h

# A from the input core's Q: across the top to the latch core, and along the upper row to the acknowledge core
slice::via2 $in_q $top_y
slice::via2 $latch_a $top_y
slice::rect metal3 [expr {$in_q - 0.15}] [expr {$top_y - 0.105}] [expr {$latch_a + 0.15}] [expr {$top_y + 0.105}]
set a_y 5.00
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

# AIN from the acknowledge core's Q straight down, then along the bottom to its track
set ain_jog 0.30
slice::rect metal2 [expr {$ack_q - 0.10}] $ain_jog [expr {$ack_q + 0.10}] 5.565
slice::rect metal2 [expr {$ack_q - 0.10}] $ain_jog [expr {$track_ain + 0.10}] [expr {$ain_jog + 0.20}]
slice::rect metal2 [expr {$track_ain - 0.10}] 0 [expr {$track_ain + 0.10}] [expr {$ain_jog + 0.20}]

# AOUT from the top edge to the inverter at the right, AOUTB back to the latch core's B
set aout_gate 15.12
set aout_pad 5.60
lassign [inverter pAOUTB nAOUTB $aout_gate upper right] aoutb_x aoutb_low aoutb_high
slice::gate_pad $aout_gate $aout_pad
slice::via1 $track_ain $aout_pad
slice::rect metal1 $track_ain [expr {$aout_pad - 0.08}] $aout_gate [expr {$aout_pad + 0.08}]
slice::rect metal2 [expr {$track_ain - 0.10}] [expr {$aout_pad - 0.15}] [expr {$track_ain + 0.10}] $h
set aoutb_y 6.85
slice::rect metal2 [expr {$aoutb_x - 0.10}] [expr {$aoutb_low - 0.15}] [expr {$aoutb_x + 0.10}] [expr {$aoutb_y + 0.15}]
slice::via2 $aoutb_x $aoutb_y
slice::via2 $latch_b $aoutb_y
slice::rect metal3 [expr {$latch_b - 0.15}] [expr {$aoutb_y - 0.105}] [expr {$aoutb_x + 0.15}] [expr {$aoutb_y + 0.105}]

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
