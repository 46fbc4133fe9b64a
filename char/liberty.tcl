# Liberty writer

namespace eval liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $liberty::root char ngspice.tcl]

# Format a number for a table
proc liberty::number {value} {
    if {![string is double -strict $value]} {
        error "liberty: \"$value\" is not a number"
    }
    return [format %.5g $value]
}

# Write a quoted, comma-separated list of numbers
proc liberty::row {values} {
    return "\"[join [lmap value $values {number $value}] ", "]\""
}

# Write a table group with its indices; values is a flat list, row by row
proc liberty::table {indent kind template values index_1 {index_2 {}}} {
    set columns [expr {[llength $index_2] > 0 ? [llength $index_2] : [llength $index_1]}]
    set rows [expr {[llength $index_2] > 0 ? [llength $index_1] : 1}]
    if {[llength $values] != $rows * $columns} {
        error "liberty: $kind has [llength $values] values where $rows x $columns belong"
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{" "$pad  index_1 ([row $index_1]);"]
    if {[llength $index_2] > 0} {
        lappend lines "$pad  index_2 ([row $index_2]);"
    }
    set text {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend text [row [lrange $values [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]]
    }
    lappend lines "$pad  values ([join $text ", \\\n$pad    "]);" "$pad\}"
    return [join $lines \n]
}

# Write a state as a when condition
proc liberty::when {state} {
    set terms {}
    foreach {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Read a cell's area from its LEF
proc liberty::area {lef} {
    if {![file isfile $lef]} {
        error "liberty: no LEF at $lef"
    }
    set channel [open $lef]
    set text [read $channel]
    close $channel
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "liberty: no SIZE in $lef"
    }
    return [format %.4f [expr {$width * $height}]]
}

# Write one cell
proc liberty::cell {figures area} {
    dict with figures {}
    set lines [list "  cell ($name) \{" "    area : $area;"]

    # Leakage in every state
    set powers {}
    foreach {state power} $leakage {
        lappend powers $power
    }
    lappend lines "    cell_leakage_power : [number [expr {[tcl::mathop::+ {*}$powers] / [llength $powers]}]];"
    foreach {state power} $leakage {
        lappend lines "    leakage_power () \{" "      value : [number $power];" \
            "      when : \"[when $state]\";" "    \}"
    }

    # Inputs, with their constraints
    foreach pin $inputs {
        lassign [dict get $pins $pin capacitance rise] rise rise_low rise_high
        lassign [dict get $pins $pin capacitance fall] fall fall_low fall_high
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "      rise_capacitance : [number $rise];" \
            "      rise_capacitance_range ([number $rise_low], [number $rise_high]);" \
            "      fall_capacitance : [number $fall];" \
            "      fall_capacitance_range ([number $fall_low], [number $fall_high]);"
        foreach constraint $constraints {
            if {[dict get $constraint pin] ne $pin} {
                continue
            }
            set type [dict get $constraint type]
            lappend lines "      timing () \{" "        related_pin : \"[dict get $constraint related]\";" \
                "        timing_type : $type;"
            if {$type eq "min_pulse_width"} {
                lappend lines [table 8 fall_constraint pulse_[llength $constraint_slews] \
                    [dict get $constraint values] $constraint_slews]
            } else {
                lappend lines [table 8 rise_constraint \
                    constraint_[llength $constraint_slews]x[llength $constraint_slews] \
                    [dict get $constraint values] $constraint_slews $constraint_slews]
            }
            lappend lines "      \}"
        }
        if {[dict exists $pins $pin energy]} {
            lappend lines "      internal_power () \{" \
                [table 8 rise_power energy_[llength $slews] [dict get $pins $pin energy rise] $slews] \
                [table 8 fall_power energy_[llength $slews] [dict get $pins $pin energy fall] $slews] \
                "      \}"
        }
        lappend lines "    \}"
    }

    # Outputs, with their arcs and switching energy
    set grid delay_[llength $slews]x[llength $loads]
    set energy_grid energy_[llength $slews]x[llength $loads]
    foreach pin $outputs {
        lappend lines "    pin ($pin) \{" "      direction : output;" \
            "      state_function : \"[dict get $functions $pin]\";"
        set energies [dict create]
        foreach arc $arcs {
            if {[dict get $arc output] ne $pin} {
                continue
            }
            set related [dict get $arc related]
            lappend lines "      timing () \{" "        related_pin : \"$related\";" \
                "        timing_sense : [dict get $arc sense];" \
                "        timing_type : [dict get $arc type];"
            if {[dict get $arc when] ne ""} {
                lappend lines "        when : \"[dict get $arc when]\";" \
                    "        sdf_cond : \"[dict get $arc when]\";"
            }
            foreach edge {rise fall} {
                if {![dict exists $arc $edge]} {
                    continue
                }
                lappend lines [table 8 cell_$edge $grid [dict get $arc $edge delay] $slews $loads] \
                    [table 8 ${edge}_transition $grid [dict get $arc $edge slew] $slews $loads]
                dict set energies [list $related [dict get $arc when]] $edge [dict get $arc $edge energy]
            }
            lappend lines "      \}"
        }
        # Keep the energy of each side condition apart, because a hand-over also switches the other output
        dict for {key edges} $energies {
            lassign $key related when
            lappend lines "      internal_power () \{" "        related_pin : \"$related\";"
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
            }
            dict for {edge values} $edges {
                lappend lines [table 8 ${edge}_power $energy_grid $values $slews $loads]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }

    # State, on one internal node or several
    set nodes [dict get $statetable node]
    set rows [lmap row [dict get $statetable rows] {join $row " "}]
    foreach node $nodes {
        lappend lines "    pin ($node) \{" "      direction : internal;" "      internal_node : \"$node\";" "    \}"
    }
    lappend lines "    statetable (\"[dict get $statetable inputs]\", \"$nodes\") \{" \
        "      table : \"[join $rows ", \\\n               "]\";" "    \}" "  \}"
    return [join $lines \n]
}

# Write one corner's library from its cells' figures
proc liberty::library {corner cells figures_list areas} {
    set first [lindex $figures_list 0]
    dict with first {}
    set lines [list \
        "/* ihp_async cells at $corner, written by char/liberty.tcl from the runs of char/char.tcl */" \
        "library (ihp_async_$corner) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  operating_conditions ($corner) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $corner;"]

    # Templates
    set n [llength $slews]
    set m [llength $loads]
    set c [llength $constraint_slews]
    lappend lines \
        "  lu_table_template (delay_${n}x$m) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([row $slews]);" \
        "    index_2 ([row $loads]);" \
        "  \}" \
        "  lu_table_template (constraint_${c}x$c) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    variable_2 : related_pin_transition;" \
        "    index_1 ([row $constraint_slews]);" \
        "    index_2 ([row $constraint_slews]);" \
        "  \}" \
        "  lu_table_template (pulse_$c) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    index_1 ([row $constraint_slews]);" \
        "  \}" \
        "  power_lut_template (energy_${n}x$m) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([row $slews]);" \
        "    index_2 ([row $loads]);" \
        "  \}" \
        "  power_lut_template (energy_$n) \{" \
        "    variable_1 : input_transition_time;" \
        "    index_1 ([row $slews]);" \
        "  \}"
    foreach figures $figures_list {
        if {[dict get $figures corner] ne $corner} {
            error "liberty: figures of [dict get $figures name] are for [dict get $figures corner], not $corner"
        }
        foreach key {slews loads constraint_slews} {
            if {[dict get $figures $key] ne [set $key]} {
                error "liberty: [dict get $figures name] has other $key than the library"
            }
        }
        lappend lines [cell $figures [dict get $areas [dict get $figures name]]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Read a cell's figures written by char/char.tcl
proc liberty::figures {path} {
    if {![file isfile $path]} {
        error "liberty: no figures at $path; run char/char.tcl first"
    }
    set figures ""
    source $path
    if {$figures eq ""} {
        error "liberty: $path sets no figures"
    }
    return $figures
}

# Write build/lib/ihp_async_CORNER.lib for each corner
proc liberty::main {build corners cells} {
    foreach corner $corners {
        set figures_list {}
        set areas [dict create]
        foreach name $cells {
            lappend figures_list [figures [file join $build char $corner $name.tcl]]
            dict set areas $name [area [file join $build lef $name.lef]]
        }
        file mkdir [file join $build lib]
        set path [file join $build lib ihp_async_$corner.lib]
        set channel [open $path w]
        puts -nonewline $channel [library $corner $cells $figures_list $areas]
        close $channel
        puts "liberty: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set build [file normalize [lindex $argv 0]]
    if {[catch {ngspice::arguments [lrange $argv 1 end]} words]} {
        puts stderr "liberty: $words"
        exit 2
    }
    lassign $words cells corners
    if {[llength $cells] == 0 || [llength $corners] == 0} {
        puts stderr "usage: tclsh char/liberty.tcl BUILD CELL... -corner NAME..."
        exit 2
    }
    if {[catch {liberty::main $build $corners $cells} message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}
