package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib netlist.tcl]

# Define a one-device cell
proc cell {args} {
    netlist::subckt T {D G S B} [list device n1 {*}$args]
}

# Define an inverter and a buffer built from two of them
proc buffer {} {
    netlist::subckt INV {A Y VDD VSS} {
        device n sg13_lv_nmos Y A VSS VSS w=0.50
        device p sg13_lv_pmos Y A VDD VDD w=0.75
    }
    netlist::subckt BUF {A Y VDD VSS} {
        inst i0 INV A mid VDD VSS
        inst i1 INV mid Y VDD VSS
    }
}

test length-long {l=0.14 is refused} -body {
    cell sg13_lv_nmos D G S B w=0.50 l=0.14
} -returnCodes error -match glob -result {*l=0.14 um is refused*}
test length-short {l=0.12 is refused} -body {
    cell sg13_lv_nmos D G S B w=0.50 l=0.12
} -returnCodes error -match glob -result {*l=0.12 um is refused*}
test length-default {l defaults to 0.13} -body {
    cell sg13_lv_nmos D G S B w=0.50
    netlist::param T n1 l
} -result 0.13

test width-narrow {w=0.149 is refused} -body {
    cell sg13_lv_nmos D G S B w=0.149
} -returnCodes error -match glob -result {*below the kit's least width*}
test width-least {w=0.15 is taken} -body {
    cell sg13_lv_nmos D G S B w=0.15
    netlist::param T n1 w
} -result 0.15

test garbled-net {a missing net is refused} -body {
    cell sg13_lv_nmos D G S w=0.50
} -returnCodes error -match glob -result {*expected NAME MODEL DRAIN GATE SOURCE BULK, got 5*}
test garbled-key {m= on a device is refused} -body {
    cell sg13_lv_nmos D G S B w=0.50 m=2
} -returnCodes error -match glob -result {*key m is not accepted*}
test garbled-width {a width that is not a number is refused} -body {
    cell sg13_lv_nmos D G S B w=wide
} -returnCodes error -match glob -result {*not a plain number*}
test garbled-model {an unknown model is refused} -body {
    cell sg13_hv_nmos D G S B w=0.50
} -returnCodes error -match glob -result {*unknown model sg13_hv_nmos*}
test garbled-nowidth {a device without w is refused} -body {
    cell sg13_lv_pmos D G S B
} -returnCodes error -match glob -result {*w is required*}

test name-net {a net name with a hyphen is refused} -body {
    cell sg13_lv_nmos D n-1 S B w=0.50
} -returnCodes error -result {net of device n1 in cell T: "n-1" is not a valid name}
test name-cell {a cell name with a space is refused} -body {
    netlist::subckt {T 2} {A} {}
} -returnCodes error -result {cell: "T 2" is not a valid name}
test name-instance {an instance name with a slash is refused} -body {
    buffer
    netlist::subckt TOP {A Y VDD VSS} {
        inst i/0 INV A Y VDD VSS
    }
} -returnCodes error -result {instance in cell TOP: "i/0" is not a valid name}

test self-new {a cell that contains itself is refused} -body {
    netlist::subckt LOOP {A} {
        inst i0 LOOP A
    }
} -returnCodes error -result {instance i0 in cell LOOP: a cell cannot contain itself}
test self-redefined {a cell defined again to contain itself is refused} -body {
    netlist::subckt LOOP {A} {
        device n sg13_lv_nmos A A A A w=0.50
    }
    netlist::subckt LOOP {A} {
        inst i0 LOOP A
    }
} -returnCodes error -result {instance i0 in cell LOOP: a cell cannot contain itself}

test spice-lines {SPICE writes X lines with the subcircuit first} -body {
    buffer
    set text [netlist::spice BUF]
    list [lindex [split $text \n] 0] [regexp -all -line {^\.subckt INV } $text] \
        [regexp -line {^Xn Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u$} $text] \
        [regexp -line {^Xi1 mid Y VDD VSS INV$} $text] \
        [expr {[string first ".subckt INV" $text] < [string first ".subckt BUF" $text]}]
} -result {{* BUF schematic, written by lib/netlist.tcl from tests/netlist.test} 1 1 1 1}
test cdl-lines {CDL writes M lines for devices and X lines for instances} -body {
    buffer
    set text [netlist::cdl BUF]
    list [regexp -line {^Mp Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u$} $text] \
        [regexp -line {^Xi0 A mid VDD VSS INV$} $text] [regexp -line {^X[np] } $text]
} -result {1 1 0}
test devices-list {devices gives one dict per transistor} -body {
    buffer
    lmap device [netlist::devices INV] {dict get $device name}
} -result {n p}
test param-unknown {an unknown device is an error} -body {
    buffer
    netlist::param INV q w
} -returnCodes error -match glob -result {*no device q*}

test inst-multiplier {m=2 on an own subcircuit is refused} -body {
    buffer
    netlist::subckt PAIR {A Y VDD VSS} {inst i0 INV A Y VDD VSS m=2}
} -returnCodes error -match glob -result {*m=2 is refused*}
test inst-nets {a wrong net count is refused} -body {
    buffer
    netlist::subckt PAIR {A Y VDD VSS} {inst i0 INV A Y VDD}
} -returnCodes error -match glob -result {*has 4 ports*got 3 nets*}
test redefine {a cell defined again replaces the old one} -body {
    cell sg13_lv_nmos D G S B w=0.50
    cell sg13_lv_pmos D G S B w=0.60
    list [llength [netlist::devices T]] [netlist::param T n1 model]
} -result {1 sg13_lv_pmos}

test command-missing {a missing cell exits non-zero with its message} -body {
    list [catch {exec [info nameofexecutable] [file join $root lib netlist.tcl] nocell} message] $message
} -match glob -result {1 {*cell nocell has no source cells/nocell/netlist.tcl*}}
test command-c2 {C2 is written with its title line} -body {
    set build [file join $root build tests netlist]
    file delete -force $build
    exec [info nameofexecutable] [file join $root lib netlist.tcl] C2 $build
    set channel [open [file join $build cdl C2.cdl]]
    set title [gets $channel]
    close $channel
    list $title [file exists [file join $build spice C2.spice]]
} -result {{* C2 CDL, written by lib/netlist.tcl from cells/C2/netlist.tcl} 1}

cleanupTests
