# C2A layout

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib slice.tcl]
source [file join $slice::root cells C2A netlist.tcl]
source [file join $slice::root cells C2A pins.tcl]

set pitch 0.51
slice::begin C2A $width
slice::frame

set nb $template::nmos_bottom
set pt $template::pmos_top
set ub [template::upper $template::pmos_top]
set ut [template::upper $template::nmos_bottom]
foreach {name variable} {A track_a P track_p Q track_q} {
    set $variable [template::track_x [slice::pin_track $pins $name] $width]
}
set track_qn [template::track_x 4 $width]

# Refuse a stack of unequal widths, because the middle contacts of nA and nP only line up when
# both are equally wide
if {abs([netlist::param C2A nA w] - [netlist::param C2A nP w]) > 1e-9} {
    error "nA and nP must be equally wide, because they share their middle contact"
}

# Lower row: stack on shared diffusion with gates A and P, pull-up on A alone
set x0 0.675
foreach {column nmos pmos} {1 nA pA 3 nP {}} {
    set x [expr {$x0 + $column * $pitch / 2.0}]
    set wn [slice::transistor C2A $nmos $x $nb bottom]
    if {$pmos ne ""} {
        set wp [slice::transistor C2A $pmos $x $pt top]
    }
    set gate($column) $x
}
set nt [expr {$nb + $wn}]
set pb [expr {$pt - $wp}]
foreach column {0 2 4} {
    set sd($column) [expr {$x0 + $column * $pitch / 2.0}]
}

# Join A across the gap, and both gates to their pads below the NMOS
set pad_y [expr {($template::pad_bottom + $template::pad_top) / 2.0}]
set x $gate(1)
slice::rect poly [expr {$x - 0.065}] [expr {$nt + 0.02}] [expr {$x + 0.065}] [expr {$pb - 0.02}]
foreach column {1 3} {
    set x $gate($column)
    slice::rect poly [expr {$x - 0.065}] $pad_y [expr {$x + 0.065}] [expr {$nb - 0.02}]
    slice::gate_pad $x $pad_y
}
foreach track [list $track_a $track_p] {
    slice::via1 $track $pad_y
}

# QN from the NMOS drain to the PMOS drain, and a lane to the riser
set lane [expr {($nt + $pb) / 2.0}]
slice::rect metal1 [expr {$sd(0) - 0.13}] [expr {$nt - 0.10}] [expr {$sd(0) + 0.13}] [expr {$pb + 0.10}]
slice::rect metal1 [expr {$sd(0) - 0.13}] [expr {$lane - 0.145}] [expr {$track_qn + 0.105}] [expr {$lane + 0.145}]

# VDD from the PMOS source, VSS from the stack foot around the P pad
set vdd_bottom [expr {$template::vdd_y - $template::vdd_width / 2.0}]
slice::rect metal1 [expr {$sd(2) - 0.13}] [expr {$pt - 0.10}] [expr {$sd(2) + 0.13}] [expr {$vdd_bottom + 0.05}]
set jog [expr {$gate(3) + 0.15 + 0.18}]
slice::rect metal1 [expr {$sd(4) - 0.13}] [expr {$nb + 0.07}] [expr {$jog + 0.16}] [expr {$nb + 0.23}]
slice::rect metal1 $jog [expr {$template::vss_top - 0.05}] [expr {$jog + 0.16}] [expr {$nb + 0.23}]

# Place the keeper's Q column so that its QN contacts clear the P landing by a Metal1 space
set keeper_q [expr {$track_p + 0.105 + 0.18 + 0.13 - 0.255}]
set offset(pKQ) [slice::contact_distance [netlist::param C2A pKQ w]]
set offset(pKP) [slice::contact_distance [netlist::param C2A pKP w]]
set offset(nKQ) [slice::contact_distance [netlist::param C2A nKQ w]]
set offset(nKA) [slice::contact_distance [netlist::param C2A nKA w]]
set kp [expr {$keeper_q - $offset(pKQ)}]
set kn [expr {$keeper_q - $offset(nKQ)}]
set gate_p [expr {$kp - $offset(pKP)}]
set gate_a [expr {$kn - $offset(nKA)}]
set keeper_vdd [expr {$gate_p - $offset(pKP)}]
set keeper_vss [expr {$gate_a - $offset(nKA)}]
set qn_p [expr {$keeper_q + $offset(pKQ)}]
set qn_n [expr {$keeper_q + $offset(nKQ)}]

# Centre each keeper pair on one line, so that the single contacts of its shared diffusion coincide
# whatever the two widths. The band edge meets the wider device or its dogbone.
set outline_p [expr {max(0.30, [netlist::param C2A pKP w], [netlist::param C2A pKQ w])}]
set outline_n [expr {max(0.30, [netlist::param C2A nKA w], [netlist::param C2A nKQ w])}]
set yp [expr {$ub + $outline_p / 2.0}]
set yn [expr {$ut - $outline_n / 2.0}]
set w(pKP) [slice::centred C2A pKP $gate_p $yp]
set w(pKQ) [slice::centred C2A pKQ $keeper_q $yp]
set w(nKA) [slice::centred C2A nKA $gate_a $yn]
set w(nKQ) [slice::centred C2A nKQ $keeper_q $yn]

# Place the output inverter one Activ space right of the keeper
set keeper_right [expr {max($qn_p, $qn_n) + 0.15}]
set offset(pQ) [slice::contact_distance [netlist::param C2A pQ w]]
set offset(nQ) [slice::contact_distance [netlist::param C2A nQ w]]
set inverter_gate [expr {$keeper_right + 0.21 + 0.15 + max($offset(pQ), $offset(nQ))}]
set wpq [slice::transistor C2A pQ $inverter_gate $ub bottom]
set wnq [slice::transistor C2A nQ $inverter_gate $ut top]
set inverter_vdd [expr {$inverter_gate - $offset(pQ)}]
set inverter_vss [expr {$inverter_gate - $offset(nQ)}]
set q_p [expr {$inverter_gate + $offset(pQ)}]
set q_n [expr {$inverter_gate + $offset(nQ)}]

# Widen the inner keeper nodes to the least Metal1 area (0.26 x 0.36 um over 0.09 um2)
slice::rect metal1 [expr {$kp - 0.13}] [expr {$yp - 0.08}] [expr {$kp + 0.13}] [expr {$yp + 0.28}]
slice::rect metal1 [expr {$kn - 0.13}] [expr {$yn - 0.28}] [expr {$kn + 0.13}] [expr {$yn + 0.08}]

# Draw the P and A pads on split poly, clear of the inner nodes
set p_pad [expr {$yp + 0.28 + 0.18 + 0.155}]
set a_pad [expr {$yn - 0.28 - 0.18 - 0.155}]
slice::rect poly [expr {$gate_p - 0.065}] [expr {$yp + $w(pKP) / 2.0 + 0.02}] [expr {$gate_p + 0.065}] $p_pad
slice::gate_pad $gate_p $p_pad
slice::rect poly [expr {$gate_a - 0.065}] $a_pad [expr {$gate_a + 0.065}] [expr {$yn - $w(nKA) / 2.0 - 0.02}]
slice::gate_pad $gate_a $a_pad

# Bring P and A up from their pins
slice::rect metal1 $gate_p [expr {$p_pad - 0.155}] [expr {$track_p + 0.105}] [expr {$p_pad + 0.155}]
slice::via1 $track_p $p_pad
slice::rect metal2 [expr {$track_p - 0.10}] 0 [expr {$track_p + 0.10}] [expr {$p_pad + 0.15}]
slice::via1 $track_a $a_pad
slice::rect metal2 [expr {$track_a - 0.10}] 0 [expr {$track_a + 0.10}] [expr {$a_pad + 0.15}]

# Join the Q gates across the gap and the inverter gates across theirs
slice::rect poly [expr {$keeper_q - 0.065}] [expr {$yp + $w(pKQ) / 2.0 + 0.02}] \
    [expr {$keeper_q + 0.065}] [expr {$yn - $w(nKQ) / 2.0 - 0.02}]
slice::rect poly [expr {$inverter_gate - 0.065}] [expr {$ub + $wpq + 0.02}] \
    [expr {$inverter_gate + 0.065}] [expr {$ut - $wnq - 0.02}]

# Run QN through the inverter gap, from the keeper drains to the inverter gate contact
set ulane [expr {($ub + $wpq + $ut - $wnq) / 2.0}]
set qn_pad [expr {min($q_p, $q_n) - 0.13 - 0.18 - 0.08}]
slice::rect poly [expr {$qn_pad - 0.15}] [expr {$ulane - 0.15}] [expr {$inverter_gate + 0.065}] [expr {$ulane + 0.15}]
slice::rect pc [expr {$qn_pad - 0.08}] [expr {$ulane - 0.08}] [expr {$qn_pad + 0.08}] [expr {$ulane + 0.08}]
slice::rect metal1 [expr {min($qn_p, $qn_n) - 0.13}] [expr {$ulane - 0.145}] [expr {$qn_pad + 0.08}] [expr {$ulane + 0.145}]
slice::rect metal1 [expr {$qn_p - 0.13}] [expr {$yp - 0.08}] [expr {$qn_p + 0.13}] $ulane
slice::rect metal1 [expr {$qn_n - 0.13}] $ulane [expr {$qn_n + 0.13}] [expr {$yn + 0.08}]

# Raise QN from the lower lane
slice::via1 $track_qn $lane
slice::via1 $track_qn $ulane
slice::rect metal2 [expr {$track_qn - 0.10}] [expr {$lane - 0.15}] [expr {$track_qn + 0.10}] [expr {$ulane + 0.15}]

# Take Q across the inverter gap and out on its track
slice::rect metal1 [expr {$q_p - 0.13}] [expr {$ub + $wpq - 0.10}] [expr {$q_p + 0.13}] $ulane
slice::rect metal1 [expr {$q_n - 0.13}] $ulane [expr {$q_n + 0.13}] [expr {$ut - $wnq + 0.10}]
slice::rect metal1 [expr {min($q_p, $q_n) - 0.13}] [expr {$ulane - 0.145}] \
    [expr {max($q_p + 0.13, $q_n + 0.13, $track_q + 0.105)}] [expr {$ulane + 0.145}]
slice::via1 $track_q $ulane
slice::rect metal2 [expr {$track_q - 0.10}] [expr {$ulane - 0.15}] [expr {$track_q + 0.10}] $template::height

# Link Q to the keeper gates through the pad row above the NMOS. The link runs on Metal2 because the
# inverter's VSS strap cuts Metal1 there, and no other Metal2 reaches above the gap.
set upad_y [template::upper $pad_y]
slice::rect poly [expr {$keeper_q - 0.065}] [expr {$yn + $w(nKQ) / 2.0 + 0.02}] [expr {$keeper_q + 0.065}] $upad_y
slice::gate_pad $keeper_q $upad_y
slice::via1 $keeper_q $upad_y
slice::rect metal2 $keeper_q [expr {$upad_y - 0.10}] $track_q [expr {$upad_y + 0.10}]

# Upper supplies: PMOS sources down to VDD, NMOS sources up to VSS
set vdd_top [expr {$template::vdd_y + $template::vdd_width / 2.0}]
set vss_bottom [template::upper $template::vss_top]
slice::rect metal1 [expr {$keeper_vdd - 0.13}] [expr {$vdd_top - 0.05}] [expr {$keeper_vdd + 0.13}] $yp
slice::rect metal1 [expr {$inverter_vdd - 0.13}] [expr {$vdd_top - 0.05}] [expr {$inverter_vdd + 0.13}] [expr {$ub + 0.10}]
slice::rect metal1 [expr {$keeper_vss - 0.13}] $yn [expr {$keeper_vss + 0.13}] [expr {$vss_bottom + 0.05}]
slice::rect metal1 [expr {$inverter_vss - 0.13}] [expr {$ut - 0.10}] [expr {$inverter_vss + 0.13}] [expr {$vss_bottom + 0.05}]

# Ports
foreach {name track edge direction} $pins {
    slice::edge_pin $name $track $edge $direction
}
slice::supply_pins

slice::finish
