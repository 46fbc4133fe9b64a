package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools char_check.tcl]
set cases [file join $root tests cases char_check]
set fixtures [file join $root tests fixtures char_check]
set scratch [file join $root build tests char_check]
file delete -force $scratch
file mkdir $scratch

# Find a case file, or a fixture taken from the extraction
proc located {name} {
    global cases fixtures
    set path [file join $fixtures $name]
    if {[file exists $path]} {
        return $path
    }
    return [file join $cases $name]
}

# Read a case file
proc case {name} {
    return [ngspice::slurp [located $name] case]
}

# Write a scratch copy of a case with one piece of text replaced
proc edited {name from to} {
    global scratch
    set text [case $name]
    if {[string first $from $text] < 0} {
        error "edit '$from' not found in $name"
    }
    set path [file join $scratch edited_$name]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# Make a scratch build folder holding the given case files
proc build_folder {name files} {
    global scratch
    set build [file join $scratch $name]
    file delete -force $build
    foreach {case target} $files {
        file mkdir [file dirname [file join $build $target]]
        file copy [located $case] [file join $build $target]
    }
    return $build
}

# Run the tool and give its exit status and output
proc run_tool {args} {
    global root
    set environment {}
    if {[lindex $args 0] eq "-env"} {
        set environment [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set command [list env {*}$environment [info nameofexecutable] [file join $root tools char_check.tcl] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

# Give a comparison's verdict
proc verdict {liberty check tolerance} {
    dict get [char_check::compare test $liberty $check $tolerance fF] pass
}

# Tolerances as doc/characterisation.rst gives them
set stated {
    energy      0.03
    capacitance 0.20
    cv2         0.20
}

puts "char_check.test: tolerances, a figure above and below the check figure"
test tolerances-kinds {the tool has a tolerance for each stated kind and no other} {
    lsort [dict keys $char_check::tolerances]
} [lsort [dict keys $stated]]
dict for {kind limit} $stated {
    set tolerance [dict get $char_check::tolerances $kind]
    set inside [expr {$limit - 0.0001}]
    set past [expr {$limit + 0.0001}]
    test $kind-above-inside "$kind: a Liberty figure just inside [expr {$limit * 100}]% above passes" {
        verdict [expr {100.0 * (1 + $inside)}] 100.0 $tolerance
    } 1
    test $kind-above-past "$kind: a Liberty figure just past [expr {$limit * 100}]% above fails" {
        verdict [expr {100.0 * (1 + $past)}] 100.0 $tolerance
    } 0
    test $kind-below-inside "$kind: a Liberty figure just inside [expr {$limit * 100}]% below passes" {
        verdict [expr {100.0 * (1 - $inside)}] 100.0 $tolerance
    } 1
    test $kind-below-past "$kind: a Liberty figure just past [expr {$limit * 100}]% below fails" {
        verdict [expr {100.0 * (1 - $past)}] 100.0 $tolerance
    } 0
}
test compare-word {a Liberty figure that is not a number fails} -body {
    char_check::compare test fast 100.0 0.02 ps
} -returnCodes error -result {test: "fast" is not a number}
test compare-zero {a check figure of zero fails} -body {
    char_check::compare test 1.0 0.0 0.20 fJ
} -returnCodes error -result {test: the check figure 0.0 fJ is not above zero}
test conclude-past {one comparison past its tolerance fails the run} -body {
    char_check::conclude [list [char_check::compare inside 101.9 100.0 0.02 ps] \
        [char_check::compare past 102.1 100.0 0.02 ps]]
} -returnCodes error -result {1 of 2 comparisons are beyond their tolerance} -match glob -output {*past*FAIL*}
test conclude-inside {comparisons inside their tolerance pass} -body {
    char_check::conclude [list [char_check::compare inside 101.9 100.0 0.02 ps]]
} -match glob -output {*inside*+1.90%*pass*all 1 comparisons within their tolerance*}
test conclude-empty {no comparison at all fails} -body {
    char_check::conclude {}
} -returnCodes error -result {no comparison was made}

puts "char_check.test: reading ngspice output"
set energy_measures [dict get $char_check::runs energy measures]
test log-runs {the energy deck is the only run} {
    dict keys $char_check::runs
} energy
test log-energy {the energy log gives every measure and its window} {
    set measured [char_check::parse [case energy_good.out] $energy_measures]
    list [llength [lmap name $energy_measures {dict get $measured $name}]] \
        [dict get $measured charge_rise.from] [dict get $measured charge_rise.to]
} {10 2.50000e-09 3.50000e-09}
test log-missing {a log without crowbar_fall fails} -body {
    char_check::parse [case energy_missing.out] $energy_measures
} -returnCodes error -result {measure crowbar_fall is missing}
test log-failed {a log where crowbar_fall failed fails} -body {
    char_check::parse [case energy_failed.out] $energy_measures
} -returnCodes error -result {measure crowbar_fall failed}
test log-garbled {a garbled crowbar_fall line fails} -body {
    char_check::parse [case energy_garbled.out] $energy_measures
} -returnCodes error -match glob -result {cannot read log line 53 "crowbar_fall *=  -4.18x570e-16 *"}
test log-outside {an integral whose window starts past the run fails} -body {
    char_check::parse [case energy_outside.out] $energy_measures
} -returnCodes error -match glob -result {cannot read log line 53 "crowbar_fall *from=  nan *"}
test log-truncated {a log cut short fails} -body {
    char_check::parse [case energy_truncated.out] $energy_measures
} -returnCodes error -result {the log ends before "char_check run complete", so the run was cut short}
test log-kit {a log of a run without the kit fails} -body {
    char_check::parse [case kit_error.out] $energy_measures
} -returnCodes error -match glob -result {ngspice error at log line 1: Error opening osdi lib*nokit*}
test log-window {a MAX or MIN over a window outside the run fails} -body {
    char_check::parse [case energy_empty_window.out] $energy_measures
} -returnCodes error -result {measure q_high has an empty window}
test log-empty {an empty log fails} -body {
    char_check::parse "" $energy_measures
} -returnCodes error -match glob -result {the log ends before*}

puts "char_check.test: reading the Liberty"
set energy_point {related B slew 0.02 load 0.001}
test liberty-figures {the Liberty gives the capacitances and the energies at the point} {
    set published [char_check::liberty_figures [file join $cases c2_typ.lib] C2 Q {A B RESET_B} $energy_point]
    lmap figure {{capacitance RESET_B rise} {capacitance RESET_B fall} {energy rise} {energy fall}} {
        format %.5g [dict get $published {*}$figure]
    }
} {3.5537 3.4597 5.7556 9.7192}
test liberty-no-delay {the Liberty figures hold no delay} {
    dict keys [char_check::liberty_figures [file join $cases c2_typ.lib] C2 Q {A} $energy_point]
} {capacitance energy}
test liberty-missing {a missing Liberty file fails} -body {
    char_check::liberty_figures [file join $scratch none.lib] C2 Q {A} $energy_point
} -returnCodes error -match glob -result {libparse: no Liberty file at *none.lib}
test liberty-point {a slew off the grid fails} -body {
    char_check::liberty_figures [file join $cases c2_typ.lib] C2 Q {A} {related B slew 0.03 load 0.001}
} -returnCodes error -result {rise_power of Q index_1 has no point at 0.03 in its index (0.02 0.08 0.25 0.6 1.5)}
test liberty-load {a load off the grid fails} -body {
    char_check::liberty_figures [file join $cases c2_typ.lib] C2 Q {A} {related B slew 0.02 load 0.006}
} -returnCodes error -result {rise_power of Q index_2 has no point at 0.006 in its index (0.001 0.005 0.015 0.04 0.1)}
test liberty-power {a Liberty without the B internal power fails} -body {
    set path [edited c2_typ.lib "internal_power () \{\n        related_pin : \"B\";" \
        "internal_power () \{\n        related_pin : \"A\";"]
    char_check::liberty_figures $path C2 Q {A} $energy_point
} -returnCodes error -result {the Liberty has 0 internal_power groups of Q related to B where one belongs}
test liberty-capacitance {a capacitance that is not a number fails} -body {
    set path [edited c2_typ.lib "rise_capacitance : 0.0031555;" "rise_capacitance : high;"]
    char_check::liberty_figures $path C2 Q {A B} $energy_point
} -returnCodes error -result {rise_capacitance of B is "high", not a number}

puts "char_check.test: hand figures"
set c2 [char_check::read_netlist [located C2.spice] C2]

# lp_cox, lp_cgov and lp_cfr that ngspice prints for X11 (nQ, w=0.70), X13 (pQ, w=0.90), X12 (nK, w=0.15)
# and X3 (pK, w=0.15) of the extracted C2 at an operating point at mos_tt
foreach {name channel overlap fringe} {
    X11 4.096385e-16 2.234939e-16 1.380000e-16
    X13 3.858873e-16 2.544204e-16 9.150000e-17
    X12 9.231290e-17 5.036482e-17 2.800000e-17
    X3 5.886417e-17 3.880989e-17 1.650000e-17
} {
    test gate-$name "the gate capacitance of $name matches the kit's local parameters" {
        set gate [char_check::gate [dict get $c2 devices $name]]
        list [format %.5g [dict get $gate channel]] [format %.5g [dict get $gate side]]
    } [list [format %.5g $channel] [format %.5g [expr {$overlap + $fringe}]]]
}
set c2_branches [char_check::branches $c2 1.2]
set switched [char_check::switched $c2_branches 1.2]
test hand-c2 {the C2 netlist gives the hand capacitances and switched capacitance} {
    list [lmap pin {A B RESET_B} {format %.2f [char_check::input_capacitance $c2_branches $pin]}] \
        [format %.2f [dict get $switched capacitance rise]] [format %.2f [dict get $switched capacitance fall]]
} {{3.18 3.24 3.66} 5.60 9.25}
test netlist-inverter {an input's capacitance adds its gates and wiring, VDD included} {
    set inverter [char_check::read_netlist [file join $cases inverter.spice] INV]
    set gates 0.0
    foreach name {X0 X1} {
        set gate [char_check::gate [dict get $inverter devices $name]]
        set gates [expr {$gates + [dict get $gate channel] + 2 * [dict get $gate side]}]
    }
    set capacitance [char_check::input_capacitance [char_check::branches $inverter 1.2] A]
    list [dict get $inverter ports] [dict get $inverter devices X1 as] \
        [format %.4g [expr {$capacitance - $gates * 1e15}]]
} {{A Y VDD VSS} 2e-13 1.5}
test netlist-vdd {a capacitance to VDD is left out unless asked for} {
    set inverter [char_check::read_netlist [file join $cases inverter.spice] INV]
    set branches [dict get $inverter capacitors]
    list [char_check::between $branches Y] [char_check::between $branches Y VDD]
} {5e-16 2e-15}
test netlist-schematic {a device not marked pre_layout=0 fails} -body {
    char_check::read_netlist [edited inverter.spice "w=0.5u l=0.13u pre_layout=0" "w=0.5u l=0.13u"] INV
} -returnCodes error -result {line 3 of */edited_inverter.spice: X0 is not marked pre_layout=0} -match glob
foreach key {w l as ad ps pd} {
    test netlist-no-$key "a device without $key fails" -body {
        set line "X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0"
        set words [lsearch -all -inline -not -glob $line $key=*]
        char_check::read_netlist [edited inverter.spice $line [join $words]] INV
    } -returnCodes error -match glob -result "line 3 of */edited_inverter.spice: X0 has no $key"
}
test netlist-garbled {a line the checks cannot read fails} -body {
    char_check::read_netlist [edited inverter.spice "Cw2 Y VDD 2e-15" "R0 Y VDD 10"] INV
} -returnCodes error -match glob -result {line 8 of */edited_inverter.spice: cannot read "R0 Y VDD 10"}
test netlist-number {a capacitor value that is not a number fails} -body {
    char_check::read_netlist [edited inverter.spice "Cw1 A Y 0.5f" "Cw1 A Y 0.5ff"] INV
} -returnCodes error -result {"0.5ff" is not a SPICE number}
test netlist-cell {a netlist without the cell fails} -body {
    char_check::read_netlist [file join $cases inverter.spice] C2
} -returnCodes error -match glob -result {no subcircuit C2 in *inverter.spice}
test netlist-node {a node the netlist does not have fails} -body {
    char_check::between [dict get $c2 capacitors] QN
} -returnCodes error -result {node QN is not in the extracted netlist}

puts "char_check.test: energy"
set measured [char_check::parse [case energy_good.out] $energy_measures]
set energy [char_check::simulated_energy $measured 1.2 1e-15]
test energy-log {the energy log gives each edge and its signed bridge and inverter shares} {
    lmap key {rise fall keeper_rise keeper_fall inverter_rise inverter_fall} {
        format %.2f [dict get $energy $key]
    }
} {7.27 11.25 -0.16 -0.16 -0.59 -0.40}
test energy-window {a charge without its window fails} -body {
    char_check::simulated_energy [dict remove $measured charge_fall.to] 1.2 1e-15
} -returnCodes error -result {measure charge_fall has no window}

# Compare energies as the tool does
proc energy_rows {rise fall} {
    global switched energy
    set rows {}
    foreach edge {rise fall} published [list $rise $fall] {
        set expected [expr {[dict get $switched energy $edge] + [dict get $energy keeper_$edge] \
            + [dict get $energy inverter_$edge]}]
        lappend rows [dict get [char_check::compare $edge $published [dict get $energy $edge] \
            [dict get $char_check::tolerances energy] fJ] pass]
        lappend rows [dict get [char_check::compare $edge $published $expected \
            [dict get $char_check::tolerances cv2] fJ] pass]
    }
    return $rows
}
test energy-liberty {the Liberty energies pass both checks} {
    energy_rows 7.3481 11.357
} {1 1 1 1}
test energy-swapped {rise and fall energies swapped fail both checks} {
    energy_rows 11.357 7.3481
} {0 0 0 0}
test energy-double {energies twice as large fail both checks} {
    energy_rows 14.6962 22.714
} {0 0 0 0}
test energy-half {energies half as large fail both checks} {
    energy_rows 3.67405 5.6785
} {0 0 0 0}
foreach {name factor} {double 2.0 half 0.5} {
    test capacitance-$name "Liberty capacitances $factor times the hand figures fail" {
        lmap pin {A B RESET_B} {
            set hand [char_check::input_capacitance $c2_branches $pin]
            verdict [expr {$factor * $hand}] $hand [dict get $char_check::tolerances capacitance]
        }
    } {0 0 0}
}
foreach {name value} {q_low 0.121 q_high 1.079} {
    test levels-$name "$name 1 mV past 10% of the supply fails" -body {
        char_check::check_levels energy [dict replace {q_low 0.0 q_high 1.2} $name $value] 1.2
    } -returnCodes error -match glob -result {Q moved before the edges of the energy run*}
}
test levels-held {Q held at both rails passes} {
    char_check::check_levels energy {q_low 0.119 q_high 1.081} 1.2
} {}

puts "char_check.test: decks"
set benches [file join $root benches char_check]
test deck-points {the energy deck runs at the supply and the point the checks read} {
    set point [char_check::deck_point [file join $benches c2_energy.sp]]
    lmap key {vdd slew load} {format %.4g [dict get $point $key]}
} {1.2 0.02 0.001}
test deck-probes {the energy deck probes the bridges and output inverter of the netlist} {
    char_check::check_probes [file join $benches c2_energy.sp] $c2
} {}
test deck-probes-moved {a netlist that numbers the devices otherwise fails} -body {
    set path [edited C2.spice "X3 n2 qk n1 VDD sg13_lv_pmos" "X16 n2 qk n1 VDD sg13_lv_pmos"]
    char_check::check_probes [file join $benches c2_energy.sp] [char_check::read_netlist $path C2]
} -returnCodes error -match glob -result {*probes x3 for keeper_rise, which the extracted netlist does not have}
test deck-probes-swapped {a netlist with pK and pQ named the other way round fails} -body {
    set text [string map {"X3 n2 qk n1" "X13 n2 qk n1" "X13 VDD qn Q" "X3 VDD qn Q"} [case C2.spice]]
    set path [file join $scratch swapped.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    char_check::check_probes [file join $benches c2_energy.sp] [char_check::read_netlist $path C2]
} -returnCodes error -match glob -result {*probes x3 for keeper_rise, but the sg13_lv_pmos with gate qk*}

# Write a scratch copy of the energy deck with pieces of text replaced
proc edited_deck {name edits} {
    global benches scratch
    set text [ngspice::slurp [file join $benches c2_energy.sp] deck]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "edit '$from' not found in c2_energy.sp"
        }
    }
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [string map $edits $text]
    close $channel
    return $path
}
foreach {key setting} {vdd "vdd=1.2 " slew "slew=20p " load " load=1f"} {
    test deck-no-$key "a deck that sets no $key fails" -body {
        char_check::deck_point [edited_deck no_$key.sp [list $setting ""]]
    } -returnCodes error -match glob -result "*no_$key.sp sets no $key"
}
test deck-probes-model {a deck that probes pK under the NMOS model name fails} -body {
    set path [edited_deck model.sp {"@n.x1.x3.nsg13_lv_pmos" "@n.x1.x3.nsg13_lv_nmos"}]
    char_check::check_probes $path $c2
} -returnCodes error -match glob -result {*probes x3 for keeper_rise, but the sg13_lv_pmos with gate qk*}
test deck-probes-netlist-model {a netlist whose X3 is an NMOS on the pK nodes fails} -body {
    set path [edited C2.spice "X3 n2 qk n1 VDD sg13_lv_pmos" "X3 n2 qk n1 VDD sg13_lv_nmos"]
    char_check::check_probes [file join $benches c2_energy.sp] [char_check::read_netlist $path C2]
} -returnCodes error -match glob -result {*probes x3 for keeper_rise, but the sg13_lv_pmos with gate qk*}
test deck-probes-sign {a deck that signs the pK charge from n1 to n2 fails} -body {
    set path [edited_deck sign.sp {
        "((v(x1.n2) gt v(x1.n1)) - (v(x1.n2) lt v(x1.n1)))" "((v(x1.n1) gt v(x1.n2)) - (v(x1.n1) lt v(x1.n2)))"
    }]
    char_check::check_probes $path $c2
} -returnCodes error -match glob \
    -result {*signs keeper_rise from x1.n1 to x1.n2, where the charge from VDD towards VSS runs from n2 to n1}
test deck-probes-mixed {a deck whose two comparisons name the nodes in other orders fails} -body {
    set path [edited_deck mixed.sp {"(v(vdd) lt v(q))" "(v(q) lt v(vdd))"}]
    char_check::check_probes $path $c2
} -returnCodes error -match glob -result {*signs crowbar_fall from vdd to q, where *}
test deck-probes-unsigned {a deck that integrates ids without its sign fails} -body {
    set path [edited_deck unsigned.sp {
        "let crowbar_fall_current" "* let crowbar_fall_current"
        "meas tran crowbar_fall integ crowbar_fall_current" ".meas tran crowbar_fall INTEG @n.x1.x11.nsg13_lv_pmos[ids]"
    }]
    char_check::check_probes $path $c2
} -returnCodes error -match glob -result {*has no device probe for crowbar_fall}
test deck-probes-integral {a deck that signs the charge but never integrates it fails} -body {
    set path [edited_deck integral.sp {"meas tran keeper_fall integ" "meas tran keeper_fall avg"}]
    char_check::check_probes $path $c2
} -returnCodes error -match glob -result {*does not integrate keeper_fall_current into keeper_fall}
test deck-node {a deck node that is neither a port nor inside x1 fails} -body {
    char_check::deck_node $c2 x2.n1
} -returnCodes error -result {deck node x2.n1 is neither a port nor a node of x1}

puts "char_check.test: tool runs that must fail before ngspice"
test tool-usage {the tool without a build folder fails} {
    lassign [run_tool] status output
    list $status [string match "usage:*" $output]
} {1 1}
test tool-no-liberty {a build without the Liberty file fails} {
    set build [build_folder no_liberty {C2.spice extracted/C2.spice}]
    lassign [run_tool $build] status output
    list $status [string match "*no Liberty file at*ihp_async_typ_1p20V_25C.lib*" $output]
} {1 1}
test tool-no-netlist {a build without the extracted netlist fails} {
    set build [build_folder no_netlist {c2_typ.lib lib/ihp_async_typ_1p20V_25C.lib}]
    lassign [run_tool $build] status output
    list $status [string match "*no extracted netlist at*C2.spice*" $output]
} {1 1}
test tool-no-kit {a PDK_ROOT without the kit fails} {
    set build [build_folder no_kit {C2.spice extracted/C2.spice c2_typ.lib lib/ihp_async_typ_1p20V_25C.lib}]
    lassign [run_tool -env [list PDK_ROOT=[file join $scratch nokit]] $build] status output
    list $status [string match "*no kit setup at*nokit*" $output]
} {1 1}
test tool-ports {an extracted netlist with its ports in another order fails} {
    set build [build_folder ports {c2_typ.lib lib/ihp_async_typ_1p20V_25C.lib}]
    file mkdir [file join $build extracted]
    file copy [edited C2.spice ".subckt C2 A B RESET_B Q VDD VSS" ".subckt C2 B A RESET_B Q VDD VSS"] \
        [file join $build extracted C2.spice]
    lassign [run_tool $build] status output
    list $status [string match "*gives C2 the ports B A RESET_B Q VDD VSS, where the decks expect*" $output]
} {1 1}

cleanupTests
