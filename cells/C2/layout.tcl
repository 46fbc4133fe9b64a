# C2 layout

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib slice.tcl]
source [file join $slice::root cells C2 netlist.tcl]
source [file join $slice::root cells C2 pins.tcl]

set width 3.84
set pitch 0.51
slice::begin C2 $width
slice::frame

set nb $template::nmos_bottom
set pt $template::pmos_top
set ub [template::upper $template::pmos_top]
set ut [template::upper $template::nmos_bottom]
foreach {name variable} {A track_a B track_b RESET_B track_r Q track_q} {
    set $variable [template::track_x [slice::pin_track $pins $name] $width]
}
set track_qn $track_a

# Lower row: core stacks on shared diffusion, gates A B RESET_B
set x0 0.675
foreach {column nmos pmos} {1 nA pA 3 nB pB 5 nR pR} {
    set x [expr {$x0 + $column * $pitch / 2.0}]
    set wn [slice::transistor C2 $nmos $x $nb bottom]
    set wp [slice::transistor C2 $pmos $x $pt top]
    set gate($column) $x
}
set nt [expr {$nb + $wn}]
set pb [expr {$pt - $wp}]
foreach column {0 2 4 6} {
    set sd($column) [expr {$x0 + $column * $pitch / 2.0}]
}

# Join the gates across the gap and to their pads below the NMOS
set pad_y [expr {($template::pad_bottom + $template::pad_top) / 2.0}]
foreach column {1 3 5} {
    set x $gate($column)
    slice::rect poly [expr {$x - 0.065}] [expr {$nt + 0.02}] [expr {$x + 0.065}] [expr {$pb - 0.02}]
    slice::rect poly [expr {$x - 0.065}] $pad_y [expr {$x + 0.065}] [expr {$nb - 0.02}]
    slice::gate_pad $x $pad_y
}

# Pins A and B, and the RESET_B feed-through
foreach track [list $track_a $track_b $track_r] {
    slice::via1 $track $pad_y
}
slice::rect metal2 [expr {$track_a - 0.10}] 0 [expr {$track_a + 0.10}] [expr {$pad_y + 0.15}]
slice::rect metal2 [expr {$track_b - 0.10}] 0 [expr {$track_b + 0.10}] [expr {$pad_y + 0.15}]
slice::rect metal2 [expr {$track_r - 0.10}] 0 [expr {$track_r + 0.10}] $template::height

# QN lane in the lower gap, from the NMOS drain to both PMOS QN contacts
set lane [expr {($nt + $pb) / 2.0}]
slice::rect metal1 [expr {$sd(0) - 0.13}] [expr {$lane - 0.145}] [expr {$sd(6) + 0.13}] [expr {$lane + 0.145}]
slice::rect metal1 [expr {$sd(0) - 0.13}] [expr {$nt - 0.10}] [expr {$sd(0) + 0.13}] [expr {$pb + 0.10}]
slice::rect metal1 [expr {$sd(6) - 0.13}] [expr {$lane - 0.13}] [expr {$sd(6) + 0.13}] [expr {$pb + 0.10}]

# VDD from the shared PMOS source, VSS from the stack foot around the RESET_B pad
set vdd_bottom [expr {$template::vdd_y - $template::vdd_width / 2.0}]
slice::rect metal1 [expr {$sd(4) - 0.13}] [expr {$pt - 0.10}] [expr {$sd(4) + 0.13}] [expr {$vdd_bottom + 0.05}]
set jog [expr {$gate(5) + 0.15 + 0.18}]
slice::rect metal1 [expr {$sd(6) - 0.13}] [expr {$nb + 0.07}] [expr {$jog + 0.16}] [expr {$nb + 0.23}]
slice::rect metal1 $jog [expr {$template::vss_top - 0.05}] [expr {$jog + 0.16}] [expr {$nb + 0.23}]

# Upper row: keeper and output inverter, gates K RESET_B QN
set x1 [expr {$track_r - 1.5 * $pitch}]
foreach column {0 2 4 6 8} {
    set usd($column) [expr {$x1 + $column * $pitch / 2.0}]
}
foreach column {1 3 7} {
    set ugate($column) [expr {$x1 + $column * $pitch / 2.0}]
}
set wk [slice::transistor C2 nK $ugate(1) $ut top]
slice::transistor C2 nRK $ugate(3) $ut top
set wnq [slice::transistor C2 nQ $ugate(7) $ut top]
set wpk [slice::transistor C2 pK $ugate(1) $ub bottom]
set wpq [slice::transistor C2 pQ $ugate(7) $ub bottom]

# Join the K and QN gates across the upper gap
foreach {column wp wn} [list 1 $wpk $wk 7 $wpq $wnq] {
    set x $ugate($column)
    slice::rect poly [expr {$x - 0.065}] [expr {$ub + $wp + 0.02}] [expr {$x + 0.065}] [expr {$ut - $wn - 0.02}]
}

# K and RESET_B pads above the keeper
set upad_y [template::upper $pad_y]
foreach column {1 3} {
    set x $ugate($column)
    slice::rect poly [expr {$x - 0.065}] [expr {$ut + 0.02}] [expr {$x + 0.065}] $upad_y
    slice::gate_pad $x $upad_y
}
slice::via1 $track_r $upad_y

# Keeper and output inverter wiring
slice::output_stage [dict create keeper_x $usd(0) keeper_gate $ugate(1) inverter_gate $ugate(7) output_x $usd(8) \
    keeper_p $wpk keeper_n $wk inverter_p $wpq inverter_n $wnq track_qn $track_qn track_q $track_q \
    lane $lane pad_y $upad_y]

# Widen the keeper's inner node to the least Metal1 area
slice::rect metal1 [expr {$usd(2) - 0.13}] [expr {$ut - $wk - 0.20}] [expr {$usd(2) + 0.13}] [expr {$ut - 0.07}]

# Upper supplies: PMOS sources down to VDD, NMOS sources up to VSS
set vdd_top [expr {$template::vdd_y + $template::vdd_width / 2.0}]
foreach column {2 6} {
    slice::rect metal1 [expr {$usd($column) - 0.13}] [expr {$vdd_top - 0.05}] [expr {$usd($column) + 0.13}] [expr {$ub + 0.10}]
}
set vss_bottom [template::upper $template::vss_top]
slice::rect metal1 [expr {$usd(4) - 0.13}] [expr {$ut - 0.23}] [expr {$usd(6) + 0.13}] [expr {$ut - 0.07}]
slice::rect metal1 [expr {$usd(6) - 0.13}] [expr {$ut - 0.10}] [expr {$usd(6) + 0.13}] [expr {$vss_bottom + 0.05}]

# Ports
foreach {name track edge direction} $pins {
    slice::edge_pin $name $track $edge $direction
}
slice::supply_pins

slice::finish
