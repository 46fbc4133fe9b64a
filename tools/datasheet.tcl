# Datasheet page

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Table points shown on the page, in Liberty units
    variable slew 0.08
    variable loads {0.005 0.04}
    variable units {time_unit 1ns capacitive_load_unit {1 pf} leakage_power_unit 1pW}
    variable moves {rise rising fall falling}

    variable about [dict create C2 [join {
        "C2 is a Muller C-element with an active-low reset."
        "Q rises when A and B are both high, falls when both are low, and holds its value while they differ."
        "RESET_B low clears Q whatever A and B are."
        "It is a symmetric static C-element, whose keeper is two bridges that turn on only while the paths they join hold the stored value, so no input edge fights it. The bridges take their gate from a small inverter on QN rather than from Q, so a load on Q does not lengthen the least RESET_B pulse."
    }] C2A [join {
        "C2A is an asymmetric C-element with A as its common input and P as its plus-only input."
        "Q rises when A and P are both high and falls when A falls, whatever P is, so P acts on the rising edge only."
        "The cell has no reset, because A low clears it."
        "Its keeper's pull-up is cut by P and its pull-down by A, so no input edge fights it."
    }] MUTEX2 [join {
        "MUTEX2 is a mutual-exclusion element for two requests."
        "G1 follows R1 and G2 follows R2, except that while both requests are high only one grant is high, and that grant stays high until its own request falls."
        "It is a cross-coupled NAND2 latch on the nodes FB1 and FB2 with a metastability filter on each side."
        "The PMOS of each grant is sourced from the other latch node, so a grant rises only once the latch has resolved by more than a PMOS threshold."
    }]]

    # Notes below the Delay table of a cell, for arcs whose figures hold only at the characteriser's loads
    variable delay_notes [dict create MUTEX2 [join {
        "The hand-over arcs are characterised with 1 fF on the other grant."
        "A larger load on the grant that rises slows the grant that falls, so these arcs are optimistic when both grants are loaded."
    }]]

    # Metastability benches and the figures shown from their logs, with head, factor and format
    variable benches {MUTEX2 benches/mutex2.tcl}
    variable measures {
        tau_ps {"tau (ps)" 1 %.1f}
        balance_fs {"balance (fs)" 1 %.4g}
        exclusive_share {"exclusive share (% of VDD)" 100 %.2f}
        filter_share {"filter share (% of VDD)" 100 %.2f}
    }
}
source [file join $datasheet::root char libparse.tcl]
source [file join $datasheet::root char ngspice.tcl]
source [file join $datasheet::root tech template.tcl]

# Give a path relative to the project when it lies inside it
proc datasheet::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Give an optional attribute
proc datasheet::optional {group name} {
    if {[dict exists $group attrs $name]} {
        return [dict get $group attrs $name]
    }
    return ""
}

# Give a number attribute
proc datasheet::number {group name} {
    set value [libparse::attr $group $name]
    if {![string is double -strict $value]} {
        error "$name of [dict get $group type] ([dict get $group args]) is \"$value\", not a number"
    }
    return $value
}

# Split a statetable into its rows of inputs, states and next states
proc datasheet::statetable {group} {
    lassign [dict get $group args] inputs nodes
    set rows {}
    foreach line [split [libparse::attr $group table] ,] {
        set parts [split $line :]
        if {[llength $parts] != 3 || [llength [lindex $parts 0]] != [llength $inputs]
                || [llength [lindex $parts 1]] != [llength $nodes]
                || [llength [lindex $parts 2]] != [llength $nodes]} {
            error "statetable row \"[string trim $line]\" does not fit inputs ($inputs) and nodes ($nodes)"
        }
        foreach part $parts symbols {{L H -} {L H -} {L H - N X}} {
            foreach symbol $part {
                if {$symbol ni $symbols} {
                    error "statetable row \"[string trim $line]\" holds \"$symbol\", which the page cannot show"
                }
            }
        }
        lappend rows [concat {*}$parts]
    }
    return [dict create inputs $inputs nodes $nodes rows $rows]
}

# Give the outputs whose next value is a tie in some row
proc datasheet::tied {table} {
    set size [llength [dict get $table nodes]]
    set tied {}
    foreach row [dict get $table rows] {
        foreach symbol [lrange $row end-[expr {$size - 1}] end] output [dict get $table outputs] {
            if {$symbol eq "X" && $output ni $tied} {
                lappend tied $output
            }
        }
    }
    return $tied
}

# Read one corner's figures of a cell
proc datasheet::corner {path cell} {
    variable slew
    variable loads
    variable units
    variable moves
    set library [libparse::read_file $path]

    # Check the units that the page converts
    foreach {name unit} $units {
        if {[libparse::attr $library $name] ne $unit} {
            error "$name is [libparse::attr $library $name], where $unit belongs"
        }
    }
    set derate [optional $library slew_derate_from_library]
    if {$derate ne "" && $derate != 1} {
        error "slew_derate_from_library is $derate, so table slews are not measured slews"
    }

    # Check that rise and fall share every threshold
    set thresholds {}
    foreach kind {input_threshold output_threshold slew_lower_threshold slew_upper_threshold} {
        set rise [number $library ${kind}_pct_rise]
        if {[number $library ${kind}_pct_fall] != $rise} {
            error "${kind}_pct_rise and ${kind}_pct_fall differ"
        }
        lappend thresholds $rise
    }

    # Corner from the operating conditions
    set conditions [libparse::one $library operating_conditions]
    set name [lindex [dict get $conditions args] 0]
    set figures [dict create path $path library [lindex [dict get $library args] 0] corner $name \
        short [lindex [split $name _] 0] voltage [number $conditions voltage] \
        temperature [number $conditions temperature] thresholds $thresholds]

    set found [libparse::find $library cell $cell]
    if {[llength $found] != 1} {
        error "[llength $found] cells $cell where one belongs"
    }
    set group [lindex $found 0]
    dict set figures area [number $group area]

    # Pins and state
    set pins {}
    set outputs {}
    foreach pin [libparse::find $group pin] {
        set pin_name [lindex [dict get $pin args] 0]
        set direction [libparse::attr $pin direction]
        switch -- $direction {
            input {lappend pins [list $pin_name input [number $pin capacitance]]}
            output {
                lappend pins [list $pin_name output ""]
                lappend outputs $pin_name $pin
            }
            internal {}
            default {error "pin $pin_name has direction $direction"}
        }
    }
    dict set figures pins $pins
    set state [statetable [libparse::one $group statetable]]
    set names {}
    foreach node [dict get $state nodes] {
        set name $node
        foreach {pin_name pin} $outputs {
            if {[optional $pin state_function] eq $node} {
                set name $pin_name
            }
        }
        lappend names $name
    }
    dict set state outputs $names
    dict set figures statetable $state

    # Delay, slew and energy of every output arc
    set arcs {}
    set energies {}
    foreach {output pin} $outputs {
        foreach timing [libparse::find $pin timing] {
            set related [libparse::attr $timing related_pin]
            set type [optional $timing timing_type]
            set when [optional $timing when]
            foreach edge {rise fall} {
                if {[llength [libparse::find $timing cell_$edge]] == 0} {
                    continue
                }
                set label "$related to $output [dict get $moves $edge]"
                if {$type in {clear preset}} {
                    append label " ($type)"
                }
                if {$when ne ""} {
                    append label ", when ``$when``"
                }
                if {[dict exists $arcs $label]} {
                    error "two timing groups of $label"
                }
                set delay [libparse::one $timing cell_$edge]
                set transition [libparse::one $timing ${edge}_transition]
                lappend arcs $label [dict create \
                    delay [lmap load $loads {libparse::value $delay "cell_$edge of $label" $slew $load}] \
                    slew [lmap load $loads {libparse::value $transition "${edge}_transition of $label" $slew $load}]]
            }
        }
        foreach power [libparse::find $pin internal_power] {
            set related [libparse::attr $power related_pin]
            set when [optional $power when]
            foreach edge {rise fall} {
                foreach table [libparse::find $power ${edge}_power] {
                    set label "$related to $output [dict get $moves $edge]"
                    if {$when ne ""} {
                        append label ", when ``$when``"
                    }
                    if {[dict exists $energies $label]} {
                        error "two internal_power tables of $label"
                    }
                    lappend energies $label \
                        [lmap load $loads {libparse::value $table "${edge}_power of $label" $slew $load}]
                }
            }
        }
    }
    if {[llength $arcs] == 0} {
        error "cell $cell has no delay tables"
    }
    dict set figures arcs $arcs
    dict set figures energies $energies

    # Quiet input edges and constraints
    set quiet {}
    set checks {}
    set check_slews {}
    foreach pin [libparse::find $group pin] {
        set pin_name [lindex [dict get $pin args] 0]
        if {[libparse::attr $pin direction] ne "input"} {
            continue
        }
        foreach power [libparse::find $pin internal_power] {
            set when [optional $power when]
            foreach edge {rise fall} {
                foreach table [libparse::find $power ${edge}_power] {
                    set label "$pin_name [dict get $moves $edge]"
                    if {$when ne ""} {
                        append label ", when ``$when``"
                    }
                    if {[dict exists $quiet $label]} {
                        error "two internal_power tables of $label"
                    }
                    lappend quiet $label [libparse::value $table "${edge}_power of $label" $slew]
                }
            }
        }
        foreach timing [libparse::find $pin timing] {
            set related [libparse::attr $timing related_pin]
            set type [libparse::attr $timing timing_type]
            foreach edge {rise fall} {
                foreach table [libparse::find $timing ${edge}_constraint] {
                    set where "$type ${edge}_constraint of $pin_name to $related"
                    set index [libparse::index $table 1]
                    if {$check_slews eq ""} {
                        set check_slews $index
                    } elseif {$index ne $check_slews} {
                        error "$where has index ($index), where ($check_slews) belongs"
                    }
                    if {$type eq "min_pulse_width"} {
                        set label [list "$pin_name [expr {$edge eq "rise" ? "high" : "low"}]" \
                            "least pulse width" ""]
                        set values [lmap point $index {libparse::value $table $where $point}]
                    } elseif {[regexp {^(recovery|removal)_(rising|falling)$} $type -> check related_edge]} {
                        if {[libparse::index $table 2] ne $index} {
                            error "$where has other slews in index_2 than in index_1"
                        }
                        set label [list "$pin_name [dict get $moves $edge]" \
                            $check "$related $related_edge"]
                        set values [lmap point $index {libparse::value $table $where $point $point}]
                    } else {
                        error "$where is a check that the page cannot show"
                    }
                    lappend checks $label $values
                }
            }
        }
    }
    dict set figures quiet $quiet
    dict set figures checks $checks
    dict set figures check_slews $check_slews

    # Leakage of every state
    set leakage {}
    foreach power [libparse::find $group leakage_power] {
        lappend leakage [optional $power when] [number $power value]
    }
    if {[llength $leakage] == 0} {
        error "cell $cell has no leakage_power"
    }
    dict set figures leakage $leakage
    return $figures
}

# Read every corner, naming the file in any error
proc datasheet::corners {cell paths} {
    set corners {}
    foreach path $paths {
        if {[catch {corner $path $cell} figures]} {
            error "datasheet: [relative $path]: $figures"
        }
        lappend corners $figures
    }

    # Check that the corners can share every table
    set first [lindex $corners 0]
    set shorts {}
    foreach figures $corners {
        set where "datasheet: [relative [dict get $figures path]]"
        if {[dict get $figures short] in $shorts} {
            error "$where: a second corner named [dict get $figures short]"
        }
        lappend shorts [dict get $figures short]
        if {[dict get $figures area] != [dict get $first area]} {
            error "$where: area differs from that of [relative [dict get $first path]]"
        }
        foreach key {thresholds check_slews} {
            if {[dict get $figures $key] ne [dict get $first $key]} {
                error "$where: $key differ from those of [relative [dict get $first path]]"
            }
        }
        foreach key {arcs energies quiet checks leakage} {
            if {[dict keys [dict get $figures $key]] ne [dict keys [dict get $first $key]]} {
                error "$where: its $key differ from those of [relative [dict get $first path]]"
            }
        }
        set pins [lmap pin [dict get $figures pins] {lrange $pin 0 1}]
        if {$pins ne [lmap pin [dict get $first pins] {lrange $pin 0 1}]} {
            error "$where: its pins differ from those of [relative [dict get $first path]]"
        }
        if {[dict get $figures statetable] ne [dict get $first statetable]} {
            error "$where: its statetable differs from that of [relative [dict get $first path]]"
        }
    }
    return $corners
}

# Read the metastability figures of every corner from the bench's command.log
proc datasheet::bench {cell folder corners} {
    variable benches
    variable measures
    set where [relative $folder]
    if {![dict exists $benches $cell]} {
        error "datasheet: $cell has no metastability bench, so -bench $where cannot be shown"
    }
    set script [dict get $benches $cell]
    if {![file isdirectory $folder]} {
        error "datasheet: no bench folder at $where"
    }
    set name [file rootname [file tail $script]]
    if {[file tail [file normalize $folder]] ne $name} {
        error "datasheet: $where is not a folder of the bench $name ($script)"
    }

    # Take each shown figure once per corner
    set figures {}
    foreach corner $corners {
        if {![file isdirectory [file join $folder $corner]]} {
            error "datasheet: $where has no folder for the corner $corner"
        }
        set log [file join $folder $corner command.log]
        if {![file isfile $log]} {
            error "datasheet: no command.log at [relative $log]"
        }
        if {[catch {ngspice::printed [ngspice::slurp $log] [dict keys $measures]} values]} {
            error "datasheet: [relative $log] $values"
        }
        lappend figures $corner $values
    }
    return [dict create folder $folder script $script figures $figures]
}

# Write an rst list table
proc datasheet::table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set bullet "*"
        foreach cell $row {
            lappend lines [string trimright "   $bullet - $cell"]
            set bullet " "
        }
    }
    return [join $lines \n]
}

# Write a heading
proc datasheet::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

# Format Liberty values in page units
proc datasheet::scaled {values format {factor 1000}} {
    return [lmap value $values {format $format [expr {$value * $factor}]}]
}

# Join words as an English list
proc datasheet::words {items} {
    if {[llength $items] < 3} {
        return [join $items " and "]
    }
    return "[join [lrange $items 0 end-1] ", "], and [lindex $items end]"
}

# Wrap a paragraph line at 100 columns
proc datasheet::wrap {line} {
    set lines {}
    set current ""
    foreach word [split $line " "] {
        if {$current ne "" && [string length "$current $word"] > 100} {
            lappend lines $current
            set current $word
        } elseif {$current eq ""} {
            set current $word
        } else {
            append current " $word"
        }
    }
    lappend lines $current
    return [join $lines \n]
}

# Write the page text
proc datasheet::page {cell corners run picture {bench {}}} {
    variable about
    variable delay_notes
    variable slew
    variable loads
    variable measures
    set first [lindex $corners 0]
    set paths [lmap figures $corners {relative [dict get $figures path]}]
    set sources $paths
    if {$bench ne ""} {
        lappend sources [relative [dict get $bench folder]]
    }
    set lines [list ".. Written by tools/datasheet.tcl from [words $sources]; do not edit." ""]

    # Column heads
    set shorts [lmap figures $corners {dict get $figures short}]
    set point_heads {}
    foreach short $shorts {
        foreach load $loads {
            lappend point_heads "$short, [scaled $load %g] fF"
        }
    }
    set check_heads {}
    foreach short $shorts {
        foreach point [dict get $first check_slews] {
            lappend check_heads "$short, [scaled $point %g] ps"
        }
    }

    # Design
    set area [dict get $first area]
    set width [expr {$area / $template::height}]
    if {[catch {template::check_width $width} message]} {
        error "datasheet: the area of $cell, $area um2, is not that of a slice ($message)"
    }
    if {[dict exists $about $cell]} {
        set text [dict get $about $cell]
    } else {
        set text "$cell is a cell of the [dict get $first library] library."
    }
    lappend lines [heading $cell =] "" \
        "$text The cell is a slice [format %.2f $width] um wide and [format %.2f $template::height] um high,\
        with an area of [format %.2f $area] um2." "" \
        ".. image:: $picture" "   :alt: Layout of $cell" "" \
        "The picture is drawn from ``build/gds/$cell.gds`` by ``tools/layout_picture.py`` in the kit's layer\
        colours."

    # Function
    set table [dict get $first statetable]
    set inputs [dict get $table inputs]
    set nodes [dict get $table nodes]
    set outputs [dict get $table outputs]
    set count [llength $inputs]
    set last [expr {$count + [llength $nodes] - 1}]
    set show_state 0
    foreach row [dict get $table rows] {
        if {[lsearch -exact -not [lrange $row $count $last] -] >= 0} {
            set show_state 1
        }
    }
    set header $inputs
    if {$show_state} {
        lappend header {*}[lmap output $outputs {string cat "$output before"}]
    }
    lappend header {*}$outputs
    set rows {}
    foreach row [dict get $table rows] {
        set symbols [lrange $row 0 [expr {$count - 1}]]
        if {$show_state} {
            lappend symbols {*}[lrange $row $count $last]
        }
        lappend symbols {*}[lrange $row [expr {$last + 1}] end]
        lappend rows [string map {L 0 H 1 - x N holds} $symbols]
    }
    set text ""
    if {[llength $outputs] == 1} {
        if {$outputs ne $nodes} {
            set text "$outputs is driven from the internal node $nodes. "
        }
        append text "The next value of $outputs is given by the state table below, in which x stands for any\
            value and \"holds\" means that $outputs keeps its value."
    } else {
        if {$outputs ne $nodes} {
            set text "[words $outputs] are driven from the internal nodes [words $nodes] respectively. "
        }
        append text "The next values of [words $outputs] are given by the state table below, in which x\
            stands for any value and \"holds\" means that an output keeps its value."
    }
    set tied [tied $table]
    if {[llength $tied] > 0} {
        append text " X marks a tie between [words $tied]. The winner is not a logic function of the inputs\
            and is decided by the transistors, as described under Metastability below."
    }
    lappend lines "" [heading Function -] "" $text "" [table $header $rows]

    # Pins
    set rows {}
    foreach pin [dict get $first pins] index [lsearch -all [dict get $first pins] *] {
        set row [lrange $pin 0 1]
        foreach figures $corners {
            set capacitance [lindex [dict get $figures pins] $index 2]
            if {$capacitance ne ""} {
                set capacitance [scaled $capacitance %.2f]
            }
            lappend row $capacitance
        }
        lappend rows $row
    }
    lappend rows [concat VDD power [lrepeat [llength $corners] ""]] \
        [concat VSS ground [lrepeat [llength $corners] ""]]
    lappend lines "" [heading Pins -] "" \
        "The capacitance of an input is the mean of its rising and falling capacitance." "" \
        [table [concat pin direction [lmap short $shorts {string cat "$short capacitance (fF)"}]] $rows]

    # Sources
    set rows {}
    foreach figures $corners path $paths {
        lappend rows [list [dict get $figures short] [dict get $figures corner] \
            "[format %.2f [dict get $figures voltage]] V, [format %g [dict get $figures temperature]] C" \
            "``$path``" $run]
    }
    lassign [dict get $first thresholds] input_pct output_pct lower_pct upper_pct
    lappend lines "" [heading Characterisation -] "" \
        "Every figure on this page is read from the Liberty file of its corner. ``make char`` writes these\
        files by running ``char/char.tcl`` and then ``char/liberty.tcl`` on the netlist extracted by\
        ``signoff extract``." "" \
        [table {corner name conditions "Liberty file" run} $rows] "" \
        "Delay is measured from [format %g $input_pct] % of the input swing to [format %g $output_pct] %\
        of the output swing, and slew from [format %g $lower_pct] % to [format %g $upper_pct] %.\
        Figures are taken at an input slew of [scaled $slew %g] ps with loads of\
        [words [lmap load $loads {string cat [scaled $load %g] " fF"}]]. These are points of the\
        Liberty tables, so no figure is interpolated."

    # Delay and slew
    foreach {title key} {Delay delay "Output slew" slew} {
        set rows {}
        foreach label [dict keys [dict get $first arcs]] {
            set row [list $label]
            foreach figures $corners {
                lappend row {*}[scaled [dict get $figures arcs $label $key] %.1f]
            }
            lappend rows $row
        }
        lappend lines "" [heading $title -] "" \
            [table [concat arc [lmap head $point_heads {string cat "$head (ps)"}]] $rows]
        if {$key eq "delay" && [dict exists $delay_notes $cell]} {
            lappend lines "" [dict get $delay_notes $cell]
        }
    }

    # Constraints
    if {[llength [dict get $first checks]] > 0} {
        set rows {}
        foreach label [dict keys [dict get $first checks]] {
            set row $label
            foreach figures $corners {
                lappend row {*}[scaled [dict get $figures checks $label] %.1f]
            }
            lappend rows $row
        }
        lappend lines "" [heading "Recovery, removal and pulse width" -] "" \
            "A pin must change at least the recovery time before the edge of its related pin, or at least\
            the removal time after it. A negative removal time means that the change may come that much\
            before the edge. Figures are given for equal slews on both pins. Each figure is the larger of two\
            searches, one with the smallest and one with the largest load of the delay tables on the output." "" \
            [table [list pin check "related pin" {*}[lmap head $check_heads {string cat "$head (ps)"}]] $rows]
    }

    # Energy
    set rows {}
    foreach label [dict keys [dict get $first energies]] {
        set row [list $label]
        foreach figures $corners {
            lappend row {*}[scaled [dict get $figures energies $label] %.2f]
        }
        lappend rows $row
    }
    lappend lines "" [heading Energy -] "" \
        "Energy is drawn from VDD by one output edge, less leakage and less the charge of the load on a\
        rising output." "" [table [concat arc [lmap head $point_heads {string cat "$head (fJ)"}]] $rows]
    if {[llength [dict get $first quiet]] > 0} {
        set rows {}
        foreach label [dict keys [dict get $first quiet]] {
            set row [list $label]
            foreach figures $corners {
                lappend row [scaled [dict get $figures quiet $label] %.2f]
            }
            lappend rows $row
        }
        lappend lines "" "Input edges that leave the outputs unchanged draw the energy below at an input\
            slew of [scaled $slew %g] ps. A negative energy means that the edge returned charge to VDD." "" \
            [table [concat edge [lmap short $shorts {string cat "$short (fJ)"}]] $rows]
    }

    # Leakage
    set rows {}
    foreach figures $corners {
        set values [lmap {when value} [dict get $figures leakage] {set value}]
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        lappend rows [list [dict get $figures short] [format %.1f $mean] \
            [format %.1f [tcl::mathfunc::min {*}$values]] [format %.1f [tcl::mathfunc::max {*}$values]]]
    }
    lappend lines "" [heading Leakage -] "" \
        "Leakage is taken over the [llength $values] states that the cell can hold." "" \
        [table {corner "mean (pW)" "least (pW)" "greatest (pW)"} $rows]

    # Metastability
    if {$bench ne ""} {
        set rows {}
        foreach figures $corners {
            set values [dict get $bench figures [dict get $figures corner]]
            set row [list [dict get $figures short]]
            dict for {figure form} $measures {
                lassign $form head factor format
                lappend row [scaled [dict get $values $figure] $format $factor]
            }
            lappend row [dict get $bench run]
            lappend rows $row
        }
        set heads [list corner {*}[lmap {figure form} $measures {lindex $form 0}] run]
        lappend lines "" [heading Metastability -] "" \
            "Simultaneous requests are judged by the bench ``[dict get $bench script]`` and not by the logic\
            check, which raises the requests one at a time. Sign-off runs the bench at every corner. It\
            searches for the separation of the two requests at which the latch balances and then times\
            the winning grant at separations on both sides of the balance." "" \
            "While the latch is metastable, FB1 and FB2 stay close together and both grants stay low,\
            because the PMOS of each grant is sourced from the other latch node. A grant rises only once\
            the latch has resolved, so a slow decision delays the winning grant. The losing grant can\
            still lift a little while the latch nodes part." "" \
            "Tau is the time constant of the resolution, fitted to the grant delay against the logarithm\
            of the separation on each side of the balance. The larger of the two sides is given. The\
            balance is the time by which R2 follows R1 at the tie. The exclusive share is the highest\
            level that the lower of the two grants reaches in any run, so it shows how close the grants\
            come to being high together while both requests rise. In a hand-over the grant that falls\
            overlaps the grant that rises for a time set by its own load. The filter share is the\
            highest level that a losing grant reaches. Both shares are given in % of the supply of their corner." "" \
            [table $heads $rows] "" \
            "The figures are the lines [words [lmap figure [dict keys $measures] {string cat ``$figure``}]]\
            of the ``command.log`` of each corner in ``[relative [dict get $bench folder]]``."
    }
    set text {}
    foreach line [split [join $lines \n] \n] {
        if {[regexp {^[A-Za-z]} $line]} {
            set line [wrap $line]
        }
        lappend text $line
    }
    return "[join $text \n]\n"
}

# Write the page of a cell from its Liberty files and, for a cell with ties, its bench folder
proc datasheet::write {cell page paths {run "make char"} {folder ""} {bench_run ""}} {
    set picture [file rootname $page].png
    if {![file isfile $picture]} {
        error "datasheet: no layout picture at [relative $picture]; run tools/layout_picture.py first"
    }
    set corners [corners $cell $paths]

    # Ties need the metastability figures, and only ties can use them
    set tied [tied [dict get [lindex $corners 0] statetable]]
    set bench ""
    if {$folder eq ""} {
        if {[llength $tied] > 0} {
            error "datasheet: the state table of $cell has a tie (X), so its page needs the bench folder\
                of -bench"
        }
    } elseif {[llength $tied] == 0} {
        error "datasheet: the state table of $cell has no tie (X), so -bench [relative $folder] has nothing to show"
    } else {
        set bench [bench $cell $folder [lmap figures $corners {dict get $figures corner}]]
        dict set bench run [expr {$bench_run eq "" ? $run : $bench_run}]
    }

    set text [page $cell $corners $run [file tail $picture] $bench]
    file mkdir [file dirname $page]
    set channel [open $page w]
    puts -nonewline $channel $text
    close $channel
    set sources [lmap path $paths {relative $path}]
    if {$folder ne ""} {
        lappend sources [relative $folder]
    }
    puts "datasheet: wrote [relative $page] from [words $sources]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set run "make char"
    set folder ""
    set bench_run ""
    set words {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "-run" && $index + 1 < [llength $argv]} {
            set run [lindex $argv [incr index]]
        } elseif {$word eq "-bench" && $index + 1 < [llength $argv]} {
            set folder [lindex $argv [incr index]]
        } elseif {$word eq "-bench-run" && $index + 1 < [llength $argv]} {
            set bench_run [lindex $argv [incr index]]
        } else {
            lappend words $word
        }
    }
    if {[llength $words] < 3} {
        puts stderr "usage: tclsh tools/datasheet.tcl CELL PAGE LIBERTY... ?-run TEXT? ?-bench FOLDER? ?-bench-run TEXT?"
        exit 2
    }
    if {[catch {datasheet::write [lindex $words 0] [lindex $words 1] [lrange $words 2 end] $run $folder \
            $bench_run} \
            message]} {
        puts stderr $message
        exit 1
    }
}
