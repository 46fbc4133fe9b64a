package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests generator]

# Copy the generator sources into a scratch project
proc scratch_project {name} {
    global root scratch
    set project [file join $scratch $name]
    file delete -force $project
    file mkdir [file join $project cells]
    foreach folder {lib tech tools} {
        file copy [file join $root $folder] [file join $project $folder]
    }
    file copy [file join $root cells C2] [file join $project cells C2]
    return $project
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
cleanupTests
