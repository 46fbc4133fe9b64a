# Characterisation cross-checks

namespace eval char_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell C2
    variable ports {A B RESET_B Q VDD VSS}
    variable inputs {A B RESET_B}
    variable corner typ_1p20V_25C
    variable vdd 1.2
    variable marker "char_check run complete"
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Tolerances as shares of the check figure
    variable tolerances {
        energy      0.03
        capacitance 0.20
        cv2         0.20
    }

    # Decks, each with the pin it drives and its measures
    variable runs {
        energy {
            deck c2_energy.sp
            related B
            measures {q_low q_high charge_rise leakage_rise charge_fall leakage_fall
                keeper_rise crowbar_rise keeper_fall crowbar_fall}
        }
    }

    # Devices probed by the energy deck: model, gate, and channel nodes in the direction from VDD to VSS.
    # The deck integrates each channel current with its sign, so charge that a device passes back
    # towards VDD is taken off. The bridges carry the only path of the QN stage on these edges (pK
    # from n2 to n1 while A is high, nK from m1 to m2 while A is low).
    variable probes {
        keeper_rise  {sg13_lv_pmos qk {n2 n1}}
        crowbar_rise {sg13_lv_nmos qn {Q VSS}}
        keeper_fall  {sg13_lv_nmos qk {m1 m2}}
        crowbar_fall {sg13_lv_pmos qn {VDD Q}}
    }

    # Capacitance charged from VDD on each Q edge of a B cycle, as sign, nodes and the nodes they face
    # (every node but VDD when empty). A falling node draws the charge of its capacitance to VDD from
    # VDD, and B gives back or draws the charge of its capacitance to VDD and to the nodes that VDD holds.
    # B switches off the only hold of QN, so QN floats while B moves and is charged or discharged in full
    # afterwards. pA1 holds n1 at VDD on the fall, so the charge that QN takes from n1 is left out.
    # QN moves apart from Q and from QK by twice the supply on each edge, so their capacitance to QN is
    # counted twice, and the signed inverter probe takes off the part that does not pass VDD. Q and QK
    # move together, so the capacitance between them is left out.
    variable edges {
        rise {
            {-1 B VDD}
            {1 qn VDD}
            {1 m2 VDD}
            {1 {Q qk} {}}
            {1 Q qn}
            {1 qk qn}
        }
        fall {
            {1 B {VDD qn n1 n2}}
            {1 {qn n2} {}}
            {-1 {qn n2} n1}
            {1 {Q qk} {VDD qn n1 n2}}
        }
    }

    variable permittivity [expr {3.9 * 8.8541878e-12}]

    # PSP constants of sg13g2_moslv_parm.lib at mos_tt, for pre_layout=0 as the extracted netlist
    # sets it. dlq shortens the length that carries channel charge to 37 nm (NMOS) and 25 nm (PMOS)
    # at L = 0.13 um, so most of the gate capacitance sits in the overlap (lov) and outer fringe
    # (cfrw) terms. Each junction part gives its zero-bias capacitance, built-in voltage and grading.
    variable kit {
        sg13_lv_nmos {
            tox 2.2404e-9 toxov 2.2404e-9 lap 2.9423e-8 lvaro 0 lvarl 0 wot -1e-8 dlq -3.3721e-8
            dwq -1e-8 lov 2.0423e-8 cfrw 2e-16
            junction {bottom {9.7636e-4 0.70829 0.31309} sti {2.5279e-11 0.79368 0.27362}
                gate {3e-11 2.0 0.5424}}
        }
        sg13_lv_pmos {
            tox 1.9704e-9 toxov 1.9704e-9 lap 2.5254e-8 lvaro 9.695e-8 lvarl -0.03438 wot 1.5e-8
            dlq -1.25922e-7 dwq 1.5e-8 lov 1.6404e-8 cfrw 1e-16
            junction {bottom {8.6306e-4 0.7686 0.3618} sti {3.1915e-11 1.7036 0.2548}
                gate {2.7474e-11 1.399 0.6475}}
        }
    }
}
source [file join $char_check::root char libparse.tcl]
source [file join $char_check::root char ngspice.tcl]

# Read the ports, devices and wiring capacitors of one subcircuit of an extracted netlist
proc char_check::read_netlist {path cell} {
    variable kit
    set text [ngspice::slurp $path "extracted netlist"]

    # Join continuation lines, keeping the number of each first line
    set statements {}
    set count 0
    foreach line [split $text \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $statements] > 0} {
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $count $line]
    }

    set ports {}
    set devices [dict create]
    set capacitors {}
    set inside 0
    foreach statement $statements {
        lassign $statement count line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            return [dict create ports $ports devices $devices capacitors $capacitors]
        }
        switch -glob -- $first {
            x* {
                lassign $words name drain gate source bulk model
                if {![dict exists $kit $model]} {
                    error "line $count of $path: model '$model' is not one the checks know"
                }
                set device [dict create model $model d $drain g $gate s $source b $bulk]
                foreach word [lrange $words 6 end] {
                    if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                        error "line $count of $path: cannot read \"$word\""
                    }
                    dict set device $key $value
                }
                foreach key {w l as ad ps pd} {
                    if {![dict exists $device $key]} {
                        error "line $count of $path: $name has no $key"
                    }
                    dict set device $key [ngspice::spice_number [dict get $device $key]]
                }

                # Refuse schematic devices, because the kit's constants differ for them
                if {![dict exists $device pre_layout] || [dict get $device pre_layout] ne "0"} {
                    error "line $count of $path: $name is not marked pre_layout=0"
                }
                dict set devices $name $device
            }
            c* {
                if {[llength $words] != 4} {
                    error "line $count of $path: cannot read \"$line\""
                }
                lassign $words name first_node second_node value
                lappend capacitors [list $first_node $second_node [ngspice::spice_number $value]]
            }
            default {
                error "line $count of $path: cannot read \"$line\""
            }
        }
    }
    error "no subcircuit $cell in $path"
}

# Give a device's gate capacitance in farads: to the channel, and to each of drain and source
proc char_check::gate {device} {
    variable kit
    variable permittivity
    set constants [dict get $kit [dict get $device model]]
    dict with constants {}
    set width [dict get $device w]
    set length [dict get $device l]

    # Scale length and width as PSP does for the gate charge
    set variation [expr {$lvaro * (1.0 + $lvarl * 1e-6 / $length)}]
    set charge_length [expr {$length + $variation - 2.0 * $lap + $dlq}]
    set charge_width [expr {$width - 2.0 * $wot + $dwq}]

    set channel [expr {$permittivity / $tox * $charge_width * $charge_length}]
    set overlap [expr {$permittivity / $toxov * $charge_width * $lov}]
    set fringe [expr {$cfrw * ($width + $dwq) / 1e-6}]
    return [dict create channel $channel side [expr {$overlap + $fringe}]]
}

# Give the charge a diffusion's junction takes from zero to full reverse bias, divided by the supply
proc char_check::junction {device side vdd} {
    variable kit
    set constants [dict get $kit [dict get $device model]]
    set width [expr {[dict get $device w] - 2.0 * [dict get $constants wot]}]
    if {$side eq "d"} {
        set area [dict get $device ad]
        set perimeter [dict get $device pd]
    } else {
        set area [dict get $device as]
        set perimeter [dict get $device ps]
    }

    # Split the perimeter as PSP does with swjuncap=3: the gate edge is as long as the channel is wide
    set sizes [dict create bottom $area sti [expr {$perimeter - $width}] gate $width]
    set total 0.0
    dict for {part size} $sizes {
        lassign [dict get $constants junction $part] zero_bias built_in grading
        set charge [expr {$zero_bias * $built_in / (1.0 - $grading)
            * (pow(1.0 + $vdd / $built_in, 1.0 - $grading) - 1.0)}]
        set total [expr {$total + $size * $charge / $vdd}]
    }
    return $total
}

# List every capacitance of a netlist as node pairs: wiring, gates and junctions
proc char_check::branches {netlist vdd} {
    set branches [dict get $netlist capacitors]
    dict for {name device} [dict get $netlist devices] {
        set gate [gate $device]
        set g [dict get $device g]
        lappend branches [list $g [dict get $device b] [dict get $gate channel]] \
            [list $g [dict get $device d] [dict get $gate side]] \
            [list $g [dict get $device s] [dict get $gate side]] \
            [list [dict get $device d] [dict get $device b] [junction $device d $vdd]] \
            [list [dict get $device s] [dict get $device b] [junction $device s $vdd]]
    }
    return $branches
}

# Add the capacitance between a set of nodes and another set, or every node outside it but VDD
proc char_check::between {branches nodes {others {}}} {
    set known {}
    foreach branch $branches {
        lappend known {*}[lrange $branch 0 1]
    }
    foreach node [concat $nodes $others] {
        if {$node ni $known} {
            error "node $node is not in the extracted netlist"
        }
    }
    set total 0.0
    foreach branch $branches {
        lassign $branch first second value
        foreach {inner outer} [list $first $second $second $first] {
            if {$inner ni $nodes || $outer in $nodes} {
                continue
            }
            if {([llength $others] == 0 && $outer ne "VDD") || $outer in $others} {
                set total [expr {$total + $value}]
            }
        }
    }
    return $total
}

# Give an input's capacitance in fF: its gates and wiring
proc char_check::input_capacitance {branches pin} {
    return [expr {([between $branches $pin] + [between $branches $pin VDD]) * 1e15}]
}

# Give the capacitance charged from VDD on each Q edge in fF, with its energy in fJ
proc char_check::switched {branches vdd} {
    variable edges
    set figures [dict create]
    dict for {edge terms} $edges {
        set total 0.0
        foreach term $terms {
            lassign $term sign nodes others
            set total [expr {$total + $sign * [between $branches $nodes $others]}]
        }
        dict set figures capacitance $edge [expr {$total * 1e15}]
        dict set figures energy $edge [expr {$total * $vdd * $vdd * 1e15}]
    }
    return $figures
}

# Read the supply, slew and load a deck sets, in V, ns and pF
proc char_check::deck_point {deck} {
    set text [ngspice::slurp $deck deck]
    set point [dict create]
    foreach key {vdd slew load} {
        if {![regexp -line -nocase "^\\.param\\M.*\\s$key=(\\S+)" $text -> value]} {
            error "$deck sets no $key"
        }
        dict set point $key [ngspice::spice_number $value]
    }
    dict set point slew [expr {[dict get $point slew] * 1e9}]
    dict set point load [expr {[dict get $point load] * 1e12}]
    return $point
}

# Give the netlist node that a deck node names: x1.NAME inside the cell, or a port by its net
proc char_check::deck_node {netlist node} {
    if {[string match -nocase x1.* $node]} {
        return [string range $node 3 end]
    }
    set port [lsearch -inline -nocase -exact [dict get $netlist ports] $node]
    if {$port eq ""} {
        error "deck node $node is neither a port nor a node of x1"
    }
    return $port
}

# Check that each device the energy deck probes is the one the netlist has in that place, and that its
# charge is signed from VDD towards VSS
proc char_check::check_probes {deck netlist} {
    variable probes
    set text [ngspice::slurp $deck deck]
    dict for {measure role} $probes {
        lassign $role model gate channel
        set node {v\(([\w.]+)\)}
        set pattern "^let\\s+${measure}_current\\s*=\\s*abs\\(@n\\.x1\\.(x\\w+)\\.n(\\w+)\\\[ids\\\]\\)\\s*\\*\\s*\\(\\($node\\s+gt\\s+$node\\)\\s*-\\s*\\($node\\s+lt\\s+$node\\)\\)\\s*\$"
        if {![regexp -line -nocase $pattern $text -> name probe_model from to from_again to_again]} {
            error "$deck has no device probe for $measure"
        }
        if {![regexp -line -nocase "^meas\\s+tran\\s+$measure\\s+integ\\s+${measure}_current\\s" $text]} {
            error "$deck does not integrate ${measure}_current into $measure"
        }
        set key [lsearch -inline -nocase -exact [dict keys [dict get $netlist devices]] $name]
        if {$key eq ""} {
            error "$deck probes $name for $measure, which the extracted netlist does not have"
        }
        set device [dict get $netlist devices $key]
        set found [lsort [list [dict get $device d] [dict get $device s]]]
        if {[dict get $device model] ne $model || $probe_model ne $model || [dict get $device g] ne $gate
                || $found ne [lsort $channel]} {
            error "$deck probes $name for $measure, but the $model with gate $gate between\
                [join $channel " and "] is another device of the extracted netlist"
        }

        # Check the sign: both comparisons name the same two nodes, from VDD towards VSS
        set direction [lmap deck_node [list $from $to] {deck_node $netlist $deck_node}]
        if {![string equal -nocase $from $from_again] || ![string equal -nocase $to $to_again]
                || $direction ne $channel} {
            error "$deck signs $measure from $from to $to, where the charge from VDD towards VSS runs\
                from [join $channel " to "]"
        }
    }
}

# Prepare one folder for a run
proc char_check::prepare {folder deck netlist} {
    set init [ngspice::spiceinit]
    foreach {path what} [list $deck deck $netlist "extracted netlist"] {
        if {![file isfile $path]} {
            error "no $what at $path"
        }
    }
    file delete -force $folder
    file mkdir $folder
    file copy $init [file join $folder .spiceinit]
    file copy $deck [file join $folder [file tail $deck]]
    file copy $netlist [file join $folder [file tail $netlist]]
}

# Read the measures of an ngspice log, each with its fields such as charge_rise.from
proc char_check::parse {text expected} {
    variable number
    variable marker
    set pattern "^(\\w+)\\s*=\\s*($number)((?:\\s+\\w+=\\s*$number)*)\\s*\$"
    set found [dict create]
    set failed {}
    set complete 0
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[string trim $line] eq $marker} {
            set complete 1
            continue
        }
        if {[regexp -nocase {^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!?\s*$} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp -nocase {^\s*error: measure\s+(\w+)} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice error at log line $count: [string trim $line]"
        }
        if {![regexp {^\w+\s*=} $line]} {
            continue
        }
        if {![regexp $pattern $line -> name value fields]} {
            error "cannot read log line $count \"[string trim $line]\""
        }
        set name [string tolower $name]
        foreach {- key field} [regexp -all -inline "(\\w+)=\\s*($number)" $fields] {
            dict set found $name.$key $field
        }

        # Refuse a MIN or MAX over an empty window, because ngspice gives 0 at time 0 for it
        if {[dict exists $found $name.at] && [dict get $found $name.at] == 0 && $value == 0} {
            error "measure $name has an empty window"
        }
        dict set found $name $value
    }
    if {!$complete} {
        error "the log ends before \"$marker\", so the run was cut short"
    }
    foreach name $expected {
        if {[dict exists $found $name]} {
            continue
        }
        if {$name in $failed} {
            error "measure $name failed"
        }
        error "measure $name is missing"
    }
    return $found
}

# Check that Q held its level before each edge, within 10% of the supply
proc char_check::check_levels {run measured vdd} {
    set low [dict get $measured q_low]
    set high [dict get $measured q_high]
    if {$low > 0.1 * $vdd || $high < 0.9 * $vdd} {
        error "Q moved before the edges of the $run run (up to $low V when low, down to $high V when high)"
    }
}

# Give the energy deck's figures in fJ: each edge, and the signed bridge and output inverter shares
proc char_check::simulated_energy {measured vdd load} {
    set figures [dict create]
    foreach edge {rise fall} {
        foreach key {from to} {
            if {![dict exists $measured charge_$edge.$key]} {
                error "measure charge_$edge has no window"
            }
        }
        set window [expr {[dict get $measured charge_$edge.to] - [dict get $measured charge_$edge.from]}]

        # Take off leakage, and the load's C V^2 on a rising Q
        set energy [expr {-$vdd * ([dict get $measured charge_$edge] - [dict get $measured leakage_$edge] * $window)}]
        if {$edge eq "rise"} {
            set energy [expr {$energy - $load * $vdd * $vdd}]
        }
        dict set figures $edge [expr {$energy * 1e15}]
        dict set figures keeper_$edge [expr {$vdd * [dict get $measured keeper_$edge] * 1e15}]
        dict set figures inverter_$edge [expr {$vdd * [dict get $measured crowbar_$edge] * 1e15}]
    }
    return $figures
}

# Give the Liberty figures: capacitances in fF, energies in fJ
proc char_check::liberty_figures {path cell output pins energy_point} {
    set library [libparse::read_file $path]
    set cell_group [libparse::one $library cell $cell]
    set output_group [libparse::one $cell_group pin $output]
    set figures [dict create]

    foreach pin $pins {
        set pin_group [libparse::one $cell_group pin $pin]
        foreach edge {rise fall} {
            set value [libparse::attr $pin_group ${edge}_capacitance]
            if {![string is double -strict $value]} {
                error "${edge}_capacitance of $pin is \"$value\", not a number"
            }
            dict set figures capacitance $pin $edge [expr {$value * 1e3}]
        }
    }

    set power [libparse::related $output_group internal_power [dict get $energy_point related]]
    foreach edge {rise fall} {
        set value [libparse::value [libparse::one $power ${edge}_power] "${edge}_power of $output" \
            [dict get $energy_point slew] [dict get $energy_point load]]
        dict set figures energy $edge [expr {$value * 1e3}]
    }
    return $figures
}

# Compare a Liberty figure with its check figure
proc char_check::compare {name liberty check tolerance unit} {
    foreach value [list $liberty $check] {
        if {![string is double -strict $value]} {
            error "$name: \"$value\" is not a number"
        }
    }
    if {$check <= 0} {
        error "$name: the check figure $check $unit is not above zero"
    }
    set difference [expr {($liberty - $check) / $check}]
    set pass [expr {abs($difference) <= $tolerance}]
    return [dict create name $name liberty $liberty check $check difference $difference \
        tolerance $tolerance unit $unit pass $pass]
}

# Print one comparison
proc char_check::report {row} {
    dict with row {}
    puts [format "  %-44s %8.2f %8.2f %-2s %+8.2f%% %4.0f%%  %s" $name $liberty $check $unit \
        [expr {$difference * 100}] [expr {$tolerance * 100}] [expr {$pass ? "pass" : "FAIL"}]]
}

# Run the decks, work out the hand figures and compare them all with the Liberty
proc char_check::main {build liberty} {
    variable root
    variable cell
    variable ports
    variable inputs
    variable corner
    variable vdd
    variable runs
    variable tolerances

    # Check every input before the first run
    ngspice::spiceinit
    set netlist_path [file join $build extracted $cell.spice]
    set netlist [read_netlist $netlist_path $cell]
    if {[dict get $netlist ports] ne $ports} {
        error "$netlist_path gives $cell the ports [dict get $netlist ports], where the decks expect $ports"
    }
    set points [dict create]
    dict for {run setup} $runs {
        set deck [file join $root benches char_check [dict get $setup deck]]
        set point [deck_point $deck]
        if {abs([dict get $point vdd] - $vdd) > 1e-9} {
            error "$deck runs at [dict get $point vdd] V, not at the $vdd V of $corner"
        }
        dict set points $run [dict merge $point [dict create related [dict get $setup related]]]
    }
    check_probes [file join $root benches char_check [dict get $runs energy deck]] $netlist
    set published [liberty_figures $liberty $cell Q $inputs [dict get $points energy]]

    # Runs
    set measured [dict create]
    dict for {run setup} $runs {
        set deck [file join $root benches char_check [dict get $setup deck]]
        set folder [file join $build char_check $run]
        prepare $folder $deck $netlist_path
        puts "char_check: running [dict get $setup deck] in $folder"
        try {
            set results [parse [ngspice::simulate $folder $deck] [dict get $setup measures]]
        } on error message {
            error "$message in the $run run, see [file join $folder ngspice.log]"
        }
        check_levels $run $results $vdd
        dict set measured $run $results
    }
    set branches [branches $netlist $vdd]
    set switched [switched $branches $vdd]
    set energy [simulated_energy [dict get $measured energy] $vdd \
        [expr {[dict get $points energy load] * 1e-12}]]

    # Comparisons
    set rows {}
    foreach pin $inputs {
        foreach edge {rise fall} {
            lappend rows [compare "$pin $edge capacitance, gates and wiring" \
                [dict get $published capacitance $pin $edge] [input_capacitance $branches $pin] \
                [dict get $tolerances capacitance] fF]
        }
    }
    set related [dict get $points energy related]
    foreach edge {rise fall} {
        lappend rows [compare "$related to Q $edge energy, second simulation" \
            [dict get $published energy $edge] [dict get $energy $edge] [dict get $tolerances energy] fJ]
    }
    set cycle_published 0.0
    set cycle_devices 0.0
    foreach edge {rise fall} {
        set devices [expr {[dict get $energy keeper_$edge] + [dict get $energy inverter_$edge]}]
        set expected [expr {[dict get $switched energy $edge] + $devices}]
        lappend rows [compare "$related to Q $edge energy, CV^2 and device charge" \
            [dict get $published energy $edge] $expected [dict get $tolerances cv2] fJ]
        set cycle_published [expr {$cycle_published + [dict get $published energy $edge]}]
        set cycle_devices [expr {$cycle_devices + $devices}]
    }

    # Report
    puts "char_check: $cell at $corner against $liberty"
    foreach run [dict keys $runs] {
        puts [format "  %s run: %s driving Q at %g ns and %g pF" $run [dict get $points $run related] \
            [dict get $points $run slew] [dict get $points $run load]]
    }
    foreach edge {rise fall} {
        puts [format "  Q %s: %.2f fF charged from VDD (%.2f fJ), bridge %+.2f fJ, output inverter %+.2f fJ" \
            $edge [dict get $switched capacitance $edge] [dict get $switched energy $edge] \
            [dict get $energy keeper_$edge] \
            [dict get $energy inverter_$edge]]
    }
    puts [format "  bridges and output inverter: %+.2f fJ, %+.0f%% of the cycle energy in the Liberty" \
        $cycle_devices [expr {$cycle_devices / $cycle_published * 100}]]
    conclude $rows
}

# Print the comparisons and fail when any is beyond its tolerance
proc char_check::conclude {rows} {
    if {[llength $rows] == 0} {
        error "no comparison was made"
    }
    puts [format "  %-44s %8s %8s %-2s %9s %5s" figure Liberty check "" difference tol]
    set failed 0
    foreach row $rows {
        report $row
        if {![dict get $row pass]} {
            incr failed
        }
    }
    if {$failed > 0} {
        error "$failed of [llength $rows] comparisons are beyond their tolerance"
    }
    puts "char_check: all [llength $rows] comparisons within their tolerance"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh tools/char_check.tcl BUILD \[LIBERTY\]"
        exit 2
    }
    set build [file normalize [lindex $argv 0]]
    set liberty [file join $build lib ihp_async_${char_check::corner}.lib]
    if {[llength $argv] == 2} {
        set liberty [file normalize [lindex $argv 1]]
    }
    if {[catch {char_check::main $build $liberty} message]} {
        puts stderr "char_check: $message"
        exit 1
    }
}
