package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests generator]

# Copy the generator sources into a scratch project
proc scratch_project {name {cells C2}} {
    global root scratch
    set project [file join $scratch $name]
    file delete -force $project
    file mkdir [file join $project cells]
    foreach folder {lib tech tools} {
        file copy [file join $root $folder] [file join $project $folder]
    }
    foreach cell $cells {
        file copy [file join $root cells $cell] [file join $project cells $cell]
    }
    return $project
}

# Read a saved Magic cell
proc mag_text {project name} {
    set channel [open [file join $project build mag $name.mag]]
    set text [read $channel]
    close $channel
    return $text
}

# Run one layout and give its exit status and error text
proc draw {project cell {pdk_root {}}} {
    set command [list env]
    if {$pdk_root ne ""} {
        lappend command PDK_ROOT=$pdk_root
    }
    lappend command [file join $project tools run_magic.sh] $cell
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

puts "generator.test: layout runs that must fail"
test good {C2 draws with the project as it is} {
    lindex [draw [scratch_project good] C2] 0
} 0
test no-template {a missing tech/template.tcl stops the run with its name} {
    set project [scratch_project no_template]
    file delete [file join $project tech template.tcl]
    lassign [draw $project C2] status output
    list $status [string match "*template.tcl*" $output]
} {1 1}
test no-kit {a PDK_ROOT without the kit stops the run} {
    lassign [draw [scratch_project no_kit] C2 [file join $scratch nokit]] status output
    list $status [string match "*no Magic setup*" $output]
} {1 1}
test magic-error {a Magic error in the layout fails the run with Magic's message} {
    set project [scratch_project magic_error]
    file copy [file join $root tests cases magic_error] [file join $project cells MAGIC_ERROR]
    lassign [draw $project MAGIC_ERROR] status output
    list $status [string match "*nolayer*" $output]
} {1 1}
test no-cell {an unknown cell stops the run} {
    lassign [draw [scratch_project no_cell] NOCELL] status output
    list $status [string match "*no layout source*" $output]
} {1 1}
puts "generator.test: slices and arrays sharing build/mag"
test device-names {each slice keeps device cells of its own} {
    set project [scratch_project device_names {C2 C2A}]
    foreach cell {C2 C2A} {
        lassign [draw $project $cell] status output
        if {$status} {
            error "$cell did not draw: $output"
        }
    }
    set strays {}
    foreach path [glob -directory [file join $project build mag] *.mag] {
        set name [file rootname [file tail $path]]
        if {$name ni {C2 C2A} && ![regexp {^(C2|C2A)_sg13_lv_[np]mos_} $name]} {
            lappend strays $name
        }
    }
    set strays
} {}
test array-keeps-slices {an array run leaves its slices and their device cells as they were saved} {
    set project [scratch_project array_keeps {C2 C2A ARRAY_C2}]
    foreach cell {C2 C2A} {
        lassign [draw $project $cell] status output
        if {$status} {
            error "$cell did not draw: $output"
        }
    }
    set names [lmap path [glob -directory [file join $project build mag] *.mag] {file rootname [file tail $path]}]
    set before [lmap name $names {mag_text $project $name}]
    lassign [draw $project ARRAY_C2] status output
    if {$status} {
        error "ARRAY_C2 did not draw: $output"
    }
    set after [lmap name $names {mag_text $project $name}]
    list [expr {$before eq $after}] [llength [lsearch -all -not -glob $after "*magscale 1 2*"]]
} {1 0}
test composed-keeps-slices {STG saves itself and its own device cells, and leaves its cores as they were saved} {
    set project [scratch_project composed_keeps {C2 C2A STG}]
    foreach cell {C2 C2A} {
        lassign [draw $project $cell] status output
        if {$status} {
            error "$cell did not draw: $output"
        }
    }
    set names [lmap path [glob -directory [file join $project build mag] *.mag] {file rootname [file tail $path]}]
    set before [lmap name $names {mag_text $project $name}]
    lassign [draw $project STG] status output
    if {$status} {
        error "STG did not draw: $output"
    }
    set after [lmap name $names {mag_text $project $name}]
    set own [lmap path [glob -directory [file join $project build mag] STG*.mag] {file rootname [file tail $path]}]
    list [expr {$before eq $after}] [llength [lsearch -all -not -glob $after "*magscale 1 2*"]] \
        [expr {"STG" in $own}] [expr {[llength $own] > 1}]
} {1 0 1 1}
test composed-unbuilt-core {STG drawn before its cores stops the run and names the missing slice} {
    set project [scratch_project composed_unbuilt {C2 C2A STG}]
    lassign [draw $project STG] status output
    list $status [string match "*slice C2 is not built*" $output]
} {1 1}

puts "generator.test: MUTEX2 widths"

# Set the width of some MUTEX2 devices in a scratch project's netlist
proc set_widths {project devices width} {
    set path [file join $project cells MUTEX2 netlist.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach device $devices {
        regsub "(device $device \\S+ \\S+ \\S+ \\S+ \\S+ w=)\\S+" $text "\\1$width" text
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
test mutex2-good {MUTEX2 draws with its netlist as it is} {
    lindex [draw [scratch_project mutex2_good MUTEX2] MUTEX2] 0
} 0
test mutex2-latch-nmos {a latch NMOS of 0.71 um, past the NWell spacing, stops the run with the reason} {
    set project [scratch_project mutex2_nmos MUTEX2]
    set_widths $project {nR1 nF1 nR2 nF2} 0.71
    lassign [draw $project MUTEX2] status output
    list $status [string match "*nR1 is 0.71 um wide, but must be at most 0.70 um*" $output]
} {1 1}
test mutex2-latch-pmos {a latch PMOS of 0.29 um, on a dogbone, stops the run with the reason} {
    set project [scratch_project mutex2_pmos MUTEX2]
    set_widths $project {pR1 pF1 pR2 pF2} 0.29
    lassign [draw $project MUTEX2] status output
    list $status [string match "*pR1 is 0.29 um wide, but must be at least 0.30 um*" $output]
} {1 1}
test mutex2-unequal {a latch NMOS narrower than its neighbour stops the run} {
    set project [scratch_project mutex2_unequal MUTEX2]
    set_widths $project {nF2} 0.60
    lassign [draw $project MUTEX2] status output
    list $status [string match "*nF2 shares contacts with nR1 and must be as wide*" $output]
} {1 1}

cleanupTests
