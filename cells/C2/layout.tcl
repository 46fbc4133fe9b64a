# C2 layout

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib slice.tcl]
source [file join $slice::root cells C2 netlist.tcl]
source [file join $slice::root cells C2 pins.tcl]

slice::begin C2 $width
slice::frame

set nb $template::nmos_bottom
set pt $template::pmos_top
set ub [template::upper $template::pmos_top]
set ut [template::upper $template::nmos_bottom]
foreach {name variable} {A track_a B track_b RESET_B track_r Q track_q} {
    set $variable [template::track_x [slice::pin_track $pins $name] $width]
}
set pad_y [expr {($template::pad_bottom + $template::pad_top) / 2.0}]
set upad_y [template::upper $pad_y]
set vdd_bottom [expr {$template::vdd_y - $template::vdd_width / 2.0}]
set vdd_top [expr {$template::vdd_y + $template::vdd_width / 2.0}]
set vss_bottom [template::upper $template::vss_top]

# Check the widths that the shared contacts assume
set wn [slice::equal_widths C2 nA1 {nB1 nB2 nA2}]
set wp [slice::equal_widths C2 pA1 {pB1 pB2 pA2}]
if {$wn >= 0.64 || $wp >= 0.64} {
    error "the path devices must have one contact row, so they must be narrower than 0.64 um"
}

# Lower row, path strips: NMOS rf A m1 B QN A m2 B rf and PMOS VDD A n1 B QN A n2 B VDD
set x0 0.675
for {set column 0} {$column <= 8} {incr column} {
    set at($column) [expr {$x0 + $column * 0.51 / 2.0}]
}
set n_mid [expr {$nb + $wn / 2.0}]
set p_mid [expr {$pt - $wp / 2.0}]
foreach {column nmos pmos} {1 nA1 pA1 3 nB1 pB1 5 nA2 pA2 7 nB2 pB2} {
    slice::transistor C2 $nmos $at($column) $nb bottom
    slice::transistor C2 $pmos $at($column) $pt top
    slice::rect poly [expr {$at($column) - 0.065}] [expr {$nb + $wn + 0.02}] \
        [expr {$at($column) + 0.065}] [expr {$pt - $wp - 0.02}]
}

# Lower row, reset pair on its own diffusion, one active space to the right. nR carries both paths,
# so it reaches from the top of the stack band down into the pad row, which holds no pad there; its
# gate must stay 0.30 um from the tap's pSD
set reset [expr {$at(8) + 0.15 + 0.21 + 0.405}]
set reset_bottom [expr {$template::nmos_top - [netlist::param C2 nR w]}]
if {$reset_bottom < 0.75} {
    error "nR reaches within 0.30 um of the substrate tap's pSD"
}
set wnr [slice::transistor C2 nR $reset $reset_bottom bottom]
set wpr [slice::transistor C2 pR $reset $pt top]
slice::rect poly [expr {$reset - 0.065}] [expr {$reset_bottom + $wnr + 0.02}] [expr {$reset + 0.065}] [expr {$pt - $wpr - 0.02}]
set reset_left [expr {$reset - [slice::shared_distance C2 pR nR]}]
set reset_right [expr {$reset + [slice::shared_distance C2 pR nR]}]

# Pads below the NMOS for the pins; each input joins its second gate across the gap
foreach column {1 3} {
    set x $at($column)
    slice::rect poly [expr {$x - 0.065}] $pad_y [expr {$x + 0.065}] [expr {$nb - 0.02}]
    slice::gate_pad $x $pad_y
}
slice::via1 $track_a $pad_y
slice::via1 $track_b $pad_y
slice::rect metal2 [expr {$track_a - 0.10}] 0 [expr {$track_a + 0.10}] [expr {$pad_y + 0.15}]
slice::rect metal2 [expr {$track_b - 0.10}] 0 [expr {$track_b + 0.10}] [expr {$pad_y + 0.15}]
set a_y 2.40
set b_y 1.90
foreach {first second y} [list 1 5 $a_y 3 7 $b_y] {
    slice::gate_pad $at($first) $y
    slice::gate_pad $at($second) $y
    slice::rect metal1 $at($first) [expr {$y - 0.08}] $at($second) [expr {$y + 0.08}]
}

# Lower supplies and the reset foot
foreach x [list $at(0) $at(8) $reset_right] {
    slice::rect metal1 [expr {$x - 0.13}] [expr {$p_mid - 0.08}] [expr {$x + 0.13}] [expr {$vdd_bottom + 0.05}]
}
slice::rect metal1 [expr {$reset_right - 0.13}] [expr {$template::vss_top - 0.05}] [expr {$reset_right + 0.13}] [expr {$reset_bottom + 0.23}]
slice::rect metal1 [expr {$at(8) - 0.13}] [expr {$nb + 0.07}] [expr {$reset_left + 0.13}] [expr {$nb + 0.23}]

# Both rf contacts joined on Metal3 above the strip; the left stack sits 0.03 um right of its contact
# to keep 0.21 um from a power strap in the reserved column
set rf_y [expr {$nb + 0.45}]
set rf_left [expr {$at(0) + 0.03}]
foreach {column x} [list 0 $rf_left 8 $at(8)] {
    slice::rect metal1 [expr {$at($column) - 0.13}] [expr {$n_mid - 0.08}] [expr {$at($column) + 0.13}] [expr {$rf_y + 0.145}]
    slice::via_stack $x $rf_y
}
slice::rect metal3 [expr {$rf_left - 0.15}] [expr {$rf_y - 0.105}] [expr {$at(8) + 0.15}] [expr {$rf_y + 0.105}]

# RESET_B along the pad row on Metal2, up the right edge of the lower row, and to its pad in the gap
set track_reset_up [expr {$width - 0.22}]
set reset_y 1.95
set reset_low 0.20
slice::rect metal2 [expr {$track_r - 0.13}] 0 [expr {$track_r + 0.13}] [expr {$reset_low + 0.36}]
slice::via2 $track_r $reset_low
slice::via2 $track_reset_up $reset_low
slice::rect metal3 [expr {$track_r - 0.15}] [expr {$reset_low - 0.105}] [expr {$track_reset_up + 0.15}] [expr {$reset_low + 0.105}]
set reset_pad [expr {$reset + 0.27}]
slice::rect poly [expr {$reset - 0.065}] [expr {$reset_y - 0.15}] $reset_pad [expr {$reset_y + 0.15}]
slice::gate_pad $reset_pad $reset_y
slice::via1 $track_reset_up $reset_y
slice::rect metal1 $reset_pad [expr {$reset_y - 0.145}] $track_reset_up [expr {$reset_y + 0.145}]

# Inner nodes and QN rise to the upper row on Metal2: m1 and m2 step aside over the gap
set via_low [expr {$nb + 0.28}]
set step_y 2.05
foreach column {2 4 6} {
    slice::via1 $at($column) $via_low
    slice::rect metal1 [expr {$at($column) - 0.13}] [expr {$nb + 0.07}] [expr {$at($column) + 0.13}] [expr {$via_low + 0.22}]
}
foreach {column target} {2 0 6 8} {
    slice::rect metal2 [expr {$at($column) - 0.10}] [expr {$via_low - 0.15}] [expr {$at($column) + 0.10}] [expr {$step_y + 0.15}]
    slice::rect metal2 [expr {min($at($column), $at($target)) - 0.10}] [expr {$step_y - 0.15}] \
        [expr {max($at($column), $at($target)) + 0.10}] [expr {$step_y + 0.15}]
}
foreach column {2 4 6} {
    slice::via1 $at($column) $p_mid
    slice::rect metal1 [expr {$at($column) - 0.13}] [expr {$p_mid - 0.22}] [expr {$at($column) + 0.13}] [expr {$pt - 0.07}]
}
set track_m1 $at(0)
set track_n1 $at(2)
set track_qn $at(4)
set track_n2 $at(6)
set track_m2 $at(8)

# QN from the reset PMOS back to the riser on Metal4 over the VDD rail, clear of the Metal3 link tracks
set link_y $template::vdd_y
set pr_y [expr {$pt - $wpr / 2.0}]
slice::via1 $reset_left $pr_y
slice::rect metal1 [expr {$reset_left - 0.13}] [expr {$pr_y - 0.28}] [expr {$reset_left + 0.13}] [expr {$pr_y + 0.08}]
slice::rect metal2 [expr {$reset_left - 0.10}] [expr {$pr_y - 0.15}] [expr {$reset_left + 0.10}] [expr {$link_y + 0.15}]
foreach x [list $track_qn $reset_left] {
    slice::via2 $x $link_y
    slice::via3 $x $link_y
}
slice::rect metal4 [expr {$track_qn - 0.15}] [expr {$link_y - 0.105}] [expr {$reset_left + 0.15}] [expr {$link_y + 0.105}]

# Upper row: keeper bridges on one QK column, pK over the PMOS ends and nK under the NMOS ends
set bridge $track_qn
set y_pk [expr {$ub + 0.15}]
set y_nk [expr {$ut - 0.15}]
set wpk [slice::centred C2 pK $bridge $y_pk]
set wnk [slice::centred C2 nK $bridge $y_nk]
slice::rect poly [expr {$bridge - 0.065}] [expr {$y_pk + $wpk / 2.0 + 0.02}] [expr {$bridge + 0.065}] [expr {$y_nk - $wnk / 2.0 - 0.02}]
set bridge_left [expr {$bridge - [slice::shared_distance C2 pK nK]}]
set bridge_right [expr {$bridge + [slice::shared_distance C2 pK nK]}]
foreach {track y side} [list $track_n1 $y_pk left $track_n2 $y_pk right $track_m2 $y_nk right] {
    set contact [expr {$side eq "left" ? $bridge_left : $bridge_right}]
    slice::via1 $track $y
    slice::rect metal1 [expr {min($track, $contact) - 0.13}] [expr {$y - 0.08}] [expr {max($track, $contact) + 0.13}] [expr {$y + 0.08}]
}
foreach {track low high} [list $track_n1 $p_mid $y_pk $track_n2 $p_mid $y_pk $track_m1 $step_y $y_nk $track_m2 $step_y $y_nk] {
    slice::rect metal2 [expr {$track - 0.10}] [expr {$low - 0.15}] [expr {$track + 0.10}] [expr {$high + 0.15}]
}

# Join m1 to nK on Metal2, clearing Metal1 at the left for the bridge gate inverter
slice::via1 $bridge_left $y_nk
slice::rect metal1 [expr {$bridge_left - 0.13}] [expr {$y_nk - 0.175}] [expr {$bridge_left + 0.13}] [expr {$y_nk + 0.175}]
slice::rect metal2 [expr {$track_m1 - 0.10}] [expr {$y_nk - 0.15}] [expr {$bridge_left + 0.10}] [expr {$y_nk + 0.15}]

# Upper row: bridge gate inverter at the left, PMOS under the upper gap and NMOS by the VSS rail. The
# NMOS gate sits left of the PMOS gate to keep 0.21 um from nK, and the PMOS to keep its NWell inside
set gate_pqk 0.715
set gate_nqk 0.60
set pt_upper [template::upper $template::pmos_bottom]
set wpqk [slice::transistor C2 pQK $gate_pqk $pt_upper top]
set wnqk [slice::transistor C2 nQK $gate_nqk $ut top]
set pqk_source [expr {$gate_pqk - [slice::contact_distance $wpqk]}]
set nqk_drain [expr {$gate_nqk + [slice::contact_distance $wnqk]}]
set nqk_source [expr {$gate_nqk - [slice::contact_distance $wnqk]}]
slice::rect metal1 [expr {$pqk_source - 0.08}] [expr {$vdd_top - 0.05}] [expr {$pqk_source + 0.08}] [expr {$pt_upper - 0.07}]
slice::rect metal1 [expr {$nqk_source - 0.08}] [expr {$ut - $wnqk + 0.07}] [expr {$nqk_source + 0.08}] [expr {$vss_bottom + 0.05}]
slice::rect metal1 [expr {$nqk_drain - 0.08}] [expr {$pt_upper - $wpqk + 0.07}] [expr {$nqk_drain + 0.08}] [expr {$ut - 0.07}]

# Upper row: output inverter at the right, its drain on the Q track
set inverter [expr {$track_q + 0.235}]
set wpq [slice::transistor C2 pQ $inverter $ub bottom]
set wnq [slice::transistor C2 nQ $inverter $ut top]
set inverter_source [expr {$inverter + [slice::shared_distance C2 pQ nQ]}]
slice::rect poly [expr {$inverter - 0.065}] [expr {$ub + $wpq + 0.02}] [expr {$inverter + 0.065}] [expr {$ut - $wnq - 0.02}]
slice::rect metal1 [expr {$inverter_source - 0.13}] [expr {$vdd_top - 0.05}] [expr {$inverter_source + 0.13}] [expr {$ub + 0.20}]
slice::rect metal1 [expr {$inverter_source - 0.13}] [expr {$ut - 0.20}] [expr {$inverter_source + 0.13}] [expr {$vss_bottom + 0.05}]
slice::via1 $track_q [expr {$ub + $wpq / 2.0}]
slice::via1 $track_q [expr {$ut - $wnq / 2.0}]
slice::rect metal2 [expr {$track_q - 0.10}] [expr {$ub + $wpq / 2.0 - 0.15}] [expr {$track_q + 0.10}] $template::height

# QK from the PMOS drain to the bridge gate, 0.18 um under the QN riser's landing
set qk_y [expr {$pt_upper - $wpqk / 2.0 - 0.03}]
slice::gate_pad $bridge $qk_y
slice::rect metal1 [expr {$nqk_drain - 0.08}] [expr {$qk_y - 0.08}] $bridge [expr {$qk_y + 0.08}]

# QN lane across the upper gap: riser to both inverter gates, the bridge gate inverter's by poly
# under its drain strap
set qn_y [expr {$ub + $wpq + 0.42}]
set qn_pad 1.28
slice::via1 $track_qn $qn_y
slice::rect metal2 [expr {$track_qn - 0.10}] [expr {$via_low - 0.15}] [expr {$track_qn + 0.10}] [expr {$qn_y + 0.15}]
slice::gate_pad $inverter $qn_y
slice::gate_pad $qn_pad $qn_y
slice::rect metal1 $qn_pad [expr {$qn_y - 0.155}] $track_qn [expr {$qn_y + 0.155}]
slice::rect metal1 $track_qn [expr {$qn_y - 0.08}] $inverter [expr {$qn_y + 0.08}]
slice::rect poly [expr {$gate_nqk - 0.065}] [expr {$qn_y - 0.07}] $qn_pad [expr {$qn_y + 0.07}]
slice::rect poly [expr {$gate_pqk - 0.065}] [expr {$pt_upper + 0.02}] [expr {$gate_pqk + 0.065}] [expr {$qn_y + 0.07}]
slice::rect poly [expr {$gate_nqk - 0.065}] [expr {$qn_y - 0.07}] [expr {$gate_nqk + 0.065}] [expr {$ut - $wnqk - 0.02}]

# RESET_B up to the upper pad row, back over the cell on Metal3, and up to the top edge
slice::rect metal2 [expr {$track_reset_up - 0.10}] [expr {$reset_low - 0.15}] [expr {$track_reset_up + 0.10}] [expr {$upad_y + 0.15}]
slice::via2 $track_reset_up $upad_y
slice::via2 $track_r $upad_y
slice::rect metal3 [expr {$track_r - 0.15}] [expr {$upad_y - 0.105}] [expr {$track_reset_up + 0.15}] [expr {$upad_y + 0.105}]
slice::rect metal2 [expr {$track_r - 0.13}] [expr {$upad_y - 0.28}] [expr {$track_r + 0.13}] $template::height

# Ports
foreach {name track edge direction} $pins {
    slice::edge_pin $name $track $edge $direction
}
slice::supply_pins

slice::finish
