# Netlist writer

namespace eval netlist {
    variable models    {sg13_lv_nmos sg13_lv_pmos}
    variable length    0.13
    variable min_width 0.15
    variable root      [file dirname [file dirname [file normalize [info script]]]]

    # Keep cells defined before the file is sourced again
    variable cells
    if {![info exists cells]} {
        set cells [dict create]
    }
    variable building {}
}

# Define or replace a cell
proc netlist::subckt {name ports body} {
    variable cells
    variable building
    variable root
    if {$building ne ""} {
        error "cell $name: netlist::subckt cannot be nested inside cell [dict get $building name]"
    }
    check_name cell $name
    if {[llength $ports] == 0} {
        error "cell $name has no ports"
    }
    foreach port $ports {
        check_name "port of cell $name" $port
        if {[llength [lsearch -exact -all $ports $port]] > 1} {
            error "cell $name lists port $port twice"
        }
    }

    # Record the source relative to the project
    set source [info script]
    if {$source ne ""} {
        set source [file normalize $source]
        set prefix $root/
        if {[string first $prefix $source] == 0} {
            set source [string range $source [string length $prefix] end]
        }
    }

    # Evaluate the body with local variables, then commit the cell
    set building [dict create name $name ports $ports elements {} source $source]
    try {
        apply [list {} $body [namespace current]]
        dict set cells $name $building
    } finally {
        set building {}
    }
    return $name
}

# Add a transistor to the cell under construction
proc netlist::device {args} {
    variable models
    variable length
    variable min_width
    set cell [current_cell device]

    # Split nets from key=value settings
    set positional {}
    set settings {}
    foreach arg $args {
        if {[string first = $arg] >= 0} {
            lappend settings $arg
        } elseif {[llength $settings] > 0} {
            error "device in cell $cell: net $arg follows a key=value setting"
        } else {
            lappend positional $arg
        }
    }
    if {[llength $positional] != 6} {
        set label [expr {[llength $positional] > 0 ? "device [lindex $positional 0]" : "device"}]
        error "$label in cell $cell: expected NAME MODEL DRAIN GATE SOURCE BULK, got [llength $positional] of them"
    }
    lassign $positional name model drain gate source bulk
    check_name "device in cell $cell" $name
    check_unique $name
    if {$model ni $models} {
        error "device $name in cell $cell: unknown model $model (use [join $models { or }])"
    }
    foreach net [list $drain $gate $source $bulk] {
        check_name "net of device $name in cell $cell" $net
    }

    # Check widths and lengths against the kit
    set values [dict create l $length]
    foreach setting $settings {
        set key   [string range $setting 0 [string first = $setting]-1]
        set value [string range $setting [string first = $setting]+1 end]
        if {$key ni {w l}} {
            error "device $name in cell $cell: key $key is not accepted (only w and l)"
        }
        if {[dict exists $values seen_$key]} {
            error "device $name in cell $cell: $key is given twice"
        }
        dict set values seen_$key 1
        dict set values $key [check_number "$key of device $name in cell $cell" $value]
    }
    if {![dict exists $values seen_w]} {
        error "device $name in cell $cell: w is required"
    }
    set w [dict get $values w]
    set l [dict get $values l]
    if {abs($l - $length) > 1e-9} {
        error "device $name in cell $cell: l=$l um is refused, only l=$length um is used"
    }
    if {$w < $min_width - 1e-9} {
        error "device $name in cell $cell: w=$w um is below the kit's least width of $min_width um"
    }

    add_element [dict create kind device name $name model $model \
        drain $drain gate $gate source $source bulk $bulk w $w l $l]
}

# Add an instance of a cell defined earlier
proc netlist::inst {name cell args} {
    variable cells
    set parent [current_cell inst]
    check_name "instance in cell $parent" $name

    # Refuse m= and every other setting, because ngspice can drop m= on a subcircuit without a warning
    foreach arg $args {
        if {[string first = $arg] >= 0} {
            error "instance $name in cell $parent: $arg is refused, repeat the instance instead of giving m= or any other setting"
        }
    }
    if {$cell eq $parent} {
        error "instance $name in cell $parent: a cell cannot contain itself"
    }
    if {![dict exists $cells $cell]} {
        error "instance $name in cell $parent: cell $cell is not defined"
    }
    check_unique $name
    set ports [dict get $cells $cell ports]
    if {[llength $args] != [llength $ports]} {
        error "instance $name in cell $parent: cell $cell has [llength $ports] ports ($ports), got [llength $args] nets"
    }
    foreach net $args {
        check_name "net of instance $name in cell $parent" $net
    }
    add_element [dict create kind inst name $name cell $cell nets $args]
}

# List the transistors of a cell
proc netlist::devices {cell} {
    set result {}
    foreach element [elements $cell] {
        if {[dict get $element kind] eq "device"} {
            lappend result [dict remove $element kind]
        }
    }
    return $result
}

# Give one value of one transistor
proc netlist::param {cell device key} {
    foreach element [devices $cell] {
        if {[dict get $element name] eq $device} {
            if {![dict exists $element $key]} {
                error "device $device in cell $cell has no value $key"
            }
            return [dict get $element $key]
        }
    }
    error "cell $cell has no device $device"
}

# Write the simulation netlist
proc netlist::spice {cell} {
    return [write $cell X schematic]
}

# Write the netlist for layout-versus-schematic
proc netlist::cdl {cell} {
    return [write $cell M CDL]
}

proc netlist::write {cell prefix kind} {
    variable cells
    elements $cell
    set source [dict get $cells $cell source]
    set title "* $cell $kind, written by lib/netlist.tcl"
    if {$source ne ""} {
        append title " from $source"
    }
    set text $title\n
    foreach name [order $cell {}] {
        append text \n [block $name $prefix]
    }
    return $text
}

# Order cells so every subcircuit comes before its first use
proc netlist::order {cell path} {
    variable cells
    if {$cell in $path} {
        error "cell $cell contains itself through [join $path { -> }]"
    }
    set result {}
    foreach element [elements $cell] {
        if {[dict get $element kind] eq "inst"} {
            foreach name [order [dict get $element cell] [linsert $path end $cell]] {
                if {$name ni $result} {
                    lappend result $name
                }
            }
        }
    }
    lappend result $cell
    return $result
}

proc netlist::block {cell prefix} {
    variable cells
    set text ".subckt $cell [join [dict get $cells $cell ports]]\n"
    foreach element [elements $cell] {
        set name [dict get $element name]
        if {[dict get $element kind] eq "device"} {
            dict with element {
                append text "$prefix$name $drain $gate $source $bulk $model w=[format_um $w]u l=[format_um $l]u\n"
            }
            continue
        }

        # Recheck nets in case the subcircuit was redefined since
        set sub   [dict get $element cell]
        set nets  [dict get $element nets]
        set ports [dict get $cells $sub ports]
        if {[llength $nets] != [llength $ports]} {
            error "instance $name in cell $cell: cell $sub now has [llength $ports] ports, the instance has [llength $nets] nets"
        }
        append text "X$name [join $nets] $sub\n"
    }
    append text ".ends\n"
    return $text
}

# Shared checks
proc netlist::elements {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "cell $cell is not defined"
    }
    return [dict get $cells $cell elements]
}

proc netlist::current_cell {command} {
    variable building
    if {$building eq ""} {
        error "$command is only available inside netlist::subckt"
    }
    return [dict get $building name]
}

proc netlist::add_element {element} {
    variable building
    dict lappend building elements $element
}

# Compare names without case, as SPICE does
proc netlist::check_unique {name} {
    variable building
    foreach element [dict get $building elements] {
        if {[string equal -nocase [dict get $element name] $name]} {
            error "cell [dict get $building name] already has an element named [dict get $element name]"
        }
    }
}

proc netlist::check_name {what name} {
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_<>\[\].:]*$} $name]} {
        error "$what: \"$name\" is not a valid name"
    }
}

# Refuse values finer than 0.001 um, because they would be rounded when written.
proc netlist::check_number {what value} {
    if {![regexp {^([0-9]+)(\.([0-9]*))?$} $value -> whole point fraction]} {
        error "$what: \"$value\" is not a plain number in um"
    }
    if {[string length $fraction] > 3} {
        error "$what: $value um is finer than 0.001 um"
    }
    return [format_um $value]
}

proc netlist::format_um {value} {
    set text [format %.3f $value]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    return $text
}

# Command line
proc netlist::main {arguments} {
    variable root
    variable cells
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh lib/netlist.tcl CELL ?BUILD?"
    }
    lassign $arguments cell build
    if {$build eq ""} {
        set build [file join $root build]
    }

    # Source the cell description
    set source [file join $root cells $cell netlist.tcl]
    if {![file isfile $source]} {
        error "cell $cell has no source cells/$cell/netlist.tcl"
    }
    uplevel #0 [list source $source]
    if {![dict exists $cells $cell]} {
        error "cells/$cell/netlist.tcl does not define cell $cell"
    }

    # Write both views
    set written {}
    foreach {folder extension writer} {spice spice netlist::spice cdl cdl netlist::cdl} {
        set text [$writer $cell]
        file mkdir [file join $build $folder]
        set path [file join $build $folder $cell.$extension]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lappend written $path
    }
    puts "netlist: $cell, [llength [devices $cell]] devices, written to [join $written { and }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {netlist::main $argv} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
