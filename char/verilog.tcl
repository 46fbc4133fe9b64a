# Verilog specify delays from Liberty

namespace eval verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Table point of the delays: 80 ps input slew, 5 fF load; constraints at the fastest slews
    variable slew_index 1
    variable load_index 1
}
source [file join $verilog::root char libparse.tcl]

# Give one table entry
proc verilog::entry {table row column} {
    set rows [libparse::table $table]
    if {$row >= [llength $rows] || $column >= [llength [lindex $rows $row]]} {
        error "verilog: table [dict get $table type] has no entry $row, $column"
    }
    return [lindex $rows $row $column]
}

# Write a Liberty when condition as a Verilog expression
proc verilog::condition {when} {
    if {![regexp {^!?\w+([&|]!?\w+)*$} $when]} {
        error "verilog: when condition \"$when\" is not a plain product or sum of pins"
    }
    return [string map {& " && " | " || "} $when]
}

# Write the specify block of one cell from its Liberty group
proc verilog::specify {cell} {
    variable slew_index
    variable load_index
    set lines [list "    specify"]
    set name [lindex [dict get $cell args] 0]

    # Path delays: each related pin's rise and fall, from whichever arcs give them
    foreach pin [libparse::find $cell pin] {
        if {[libparse::attr $pin direction] ne "output"} {
            continue
        }
        set output [lindex [dict get $pin args] 0]
        set delays [dict create]
        foreach timing [libparse::find $pin timing] {
            set related [libparse::attr $timing related_pin]
            set when [expr {[dict exists $timing attrs when] ? [libparse::attr $timing when] : ""}]
            foreach edge {rise fall} {
                set found [libparse::find $timing cell_$edge]
                if {[llength $found] == 1} {
                    dict set delays [list $related $when] $edge [entry [lindex $found 0] $slew_index $load_index]
                }
            }
        }

        # Give a path that moves the output one way only its one delay (C2A's P raises Q, never lowers it)
        dict for {key edges} $delays {
            lassign $key related when
            set condition [expr {$when eq "" ? "" : "if ([condition $when]) "}]
            if {[dict size $edges] == 2} {
                lappend lines "        ${condition}($related => $output) = ([dict get $edges rise], [dict get $edges fall]);"
            } else {
                lappend lines "        ${condition}($related => $output) = [lindex $edges 1];"
            }
        }
    }

    # Constraints at the first point of their tables
    foreach pin [libparse::find $cell pin] {
        if {[libparse::attr $pin direction] ne "input"} {
            continue
        }
        set constrained [lindex [dict get $pin args] 0]
        set limits [dict create]
        foreach timing [libparse::find $pin timing] {
            set related [libparse::attr $timing related_pin]
            set type [libparse::attr $timing timing_type]
            switch -- $type {
                recovery_falling - removal_falling {
                    set table [libparse::one $timing rise_constraint]
                    dict set limits $related [lindex [split $type _] 0] [entry $table 0 0]
                }
                min_pulse_width {
                    set table [libparse::one $timing fall_constraint]
                    lappend lines "        \$width(negedge $constrained, [entry $table 0 0]);"
                }
                default {
                    error "verilog: $name has a constraint $type that has no Verilog form here"
                }
            }
        }

        # Both limits in one check, because a removal may be negative
        dict for {related values} $limits {
            if {![dict exists $values recovery] || ![dict exists $values removal]} {
                error "verilog: $name has a recovery without its removal from $related, or the reverse"
            }
            lappend lines "        \$recrem(posedge $constrained, negedge $related,\
                [dict get $values recovery], [dict get $values removal]);"
        }
    }
    lappend lines "    endspecify"
    return [join $lines \n]
}

# Write build/verilog/CELL.v: the cell's model with specify delays from the typical Liberty
proc verilog::main {build lib cells} {
    variable root
    set library [libparse::read_file $lib]
    file mkdir [file join $build verilog]
    foreach name $cells {
        set source [file join $root cells $name model.v]
        if {![file isfile $source]} {
            error "verilog: no model at $source"
        }
        set channel [open $source]
        set text [read $channel]
        close $channel
        set lines [split $text \n]
        set at [lsearch -exact $lines endmodule]
        if {$at < 0} {
            error "verilog: $source has no endmodule line"
        }
        set head "// $name functional model, specify delays written by char/verilog.tcl from [file tail $lib]"
        set block [specify [libparse::one $library cell $name]]
        set text [join [concat [list $head] [lrange $lines 1 [expr {$at - 1}]] [list "" $block] \
            [lrange $lines $at end]] \n]
        set path [file join $build verilog $name.v]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        puts "verilog: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh char/verilog.tcl BUILD LIB CELL..."
        exit 2
    }
    if {[catch {verilog::main [file normalize [lindex $argv 0]] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
