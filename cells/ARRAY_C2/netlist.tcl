# ARRAY_C2 schematic

source [file join $netlist::root cells C2 netlist.tcl]

# Two columns of two stacked slices; RESET_B runs up each column
set ports {}
foreach column {0 1} {
    foreach row {0 1} {
        lappend ports A_${column}_$row B_${column}_$row Q_${column}_$row
    }
    lappend ports RESET_B_$column
}
lappend ports VDD VSS

netlist::subckt ARRAY_C2 $ports {
    foreach column {0 1} {
        foreach row {0 1} {
            inst slice_${column}_$row C2 A_${column}_$row B_${column}_$row RESET_B_$column \
                Q_${column}_$row VDD VSS
        }
    }
}
