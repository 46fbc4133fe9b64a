# C2A layout

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib slice.tcl]
source [file join $slice::root cells C2A netlist.tcl]
source [file join $slice::root cells C2A pins.tcl]

set width 3.36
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

# QN rises on track 2 above the A stub
set track_qn [template::track_x 2 $width]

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

# Pins A and P
foreach track [list $track_a $track_p] {
    slice::via1 $track $pad_y
    slice::rect metal2 [expr {$track - 0.10}] 0 [expr {$track + 0.10}] [expr {$pad_y + 0.15}]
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

# Upper row: keeper and output inverter, gates K and QN
set x1 $x0
foreach column {0 2 4 6 8} {
    set usd($column) [expr {$x1 + $column * $pitch / 2.0}]
}
foreach column {1 7} {
    set ugate($column) [expr {$x1 + $column * $pitch / 2.0}]
}
set wk [slice::transistor C2A nK $ugate(1) $ut top]
set wnq [slice::transistor C2A nQ $ugate(7) $ut top]
set wpk [slice::transistor C2A pK $ugate(1) $ub bottom]
set wpq [slice::transistor C2A pQ $ugate(7) $ub bottom]

# Join the K and QN gates across the upper gap
foreach {column wp wn} [list 1 $wpk $wk 7 $wpq $wnq] {
    set x $ugate($column)
    slice::rect poly [expr {$x - 0.065}] [expr {$ub + $wp + 0.02}] [expr {$x + 0.065}] [expr {$ut - $wn - 0.02}]
}

# K pad above the keeper
set upad_y [template::upper $pad_y]
set x $ugate(1)
slice::rect poly [expr {$x - 0.065}] [expr {$ut + 0.02}] [expr {$x + 0.065}] $upad_y
slice::gate_pad $x $upad_y

# Keeper and output inverter wiring
slice::output_stage [dict create keeper_x $usd(0) keeper_gate $ugate(1) inverter_gate $ugate(7) output_x $usd(8) \
    keeper_p $wpk keeper_n $wk inverter_p $wpq inverter_n $wnq track_qn $track_qn track_q $track_q \
    lane $lane pad_y $upad_y]

# Upper supplies: PMOS sources down to VDD, NMOS sources joined and up to VSS
set vdd_top [expr {$template::vdd_y + $template::vdd_width / 2.0}]
foreach column {2 6} {
    slice::rect metal1 [expr {$usd($column) - 0.13}] [expr {$vdd_top - 0.05}] [expr {$usd($column) + 0.13}] [expr {$ub + 0.10}]
}
set vss_bottom [template::upper $template::vss_top]
slice::rect metal1 [expr {$usd(2) - 0.13}] [expr {$ut - 0.23}] [expr {$usd(6) + 0.13}] [expr {$ut - 0.07}]
slice::rect metal1 [expr {$usd(6) - 0.13}] [expr {$ut - 0.10}] [expr {$usd(6) + 0.13}] [expr {$vss_bottom + 0.05}]

# Ports
foreach {name track edge direction} $pins {
    slice::edge_pin $name $track $edge $direction
}
slice::supply_pins

slice::finish
