# ARRAY_MUTEX2 schematic

source [file join $netlist::root cells C2 netlist.tcl]
source [file join $netlist::root cells MUTEX2 netlist.tcl]

# MUTEX2 between two C2 slices in both rows; RESET_B runs up columns 0 and 2 through both rows
set slices {
    0 0 C2
    1 0 MUTEX2
    2 0 C2
    0 1 C2
    1 1 MUTEX2
    2 1 C2
}
set ports {}
foreach {column row cell} $slices {
    if {$cell eq "MUTEX2"} {
        lappend ports R1_${column}_$row R2_${column}_$row G1_${column}_$row G2_${column}_$row
    } else {
        lappend ports A_${column}_$row B_${column}_$row Q_${column}_$row
    }
}
lappend ports RESET_B_0 RESET_B_2 VDD VSS

netlist::subckt ARRAY_MUTEX2 $ports {
    foreach {column row cell} $::slices {
        set name slice_${column}_$row
        if {$cell eq "MUTEX2"} {
            inst $name MUTEX2 R1_${column}_$row R2_${column}_$row G1_${column}_$row G2_${column}_$row VDD VSS
        } else {
            inst $name C2 A_${column}_$row B_${column}_$row RESET_B_$column Q_${column}_$row VDD VSS
        }
    }
}
