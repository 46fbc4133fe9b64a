# ARRAY_C2A schematic

source [file join $netlist::root cells C2 netlist.tcl]
source [file join $netlist::root cells C2A netlist.tcl]

# C2A at column 1 of row 1, C2 slices around it; RESET_B runs up column 0 through three slices
set slices {
    0 0 C2
    1 0 C2
    0 1 C2
    1 1 C2A
    2 1 C2
    0 2 C2
    1 2 C2
}
set ports {}
foreach {column row cell} $slices {
    if {$cell eq "C2A"} {
        lappend ports A_${column}_$row P_${column}_$row Q_${column}_$row
        continue
    }
    lappend ports A_${column}_$row B_${column}_$row Q_${column}_$row
    if {$column != 0} {
        lappend ports RESET_B_${column}_$row
    }
}
lappend ports RESET_B_0 VDD VSS

netlist::subckt ARRAY_C2A $ports {
    foreach {column row cell} $::slices {
        set name slice_${column}_$row
        if {$cell eq "C2A"} {
            inst $name C2A A_${column}_$row P_${column}_$row Q_${column}_$row VDD VSS
            continue
        }
        set reset [expr {$column == 0 ? "RESET_B_0" : "RESET_B_${column}_$row"}]
        inst $name C2 A_${column}_$row B_${column}_$row $reset Q_${column}_$row VDD VSS
    }
}
