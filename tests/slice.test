package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib slice.tcl]

# Pairs of devices that share their contact columns, written here as test cells
netlist::subckt PAIR_WIDE {A Y VDD VSS} {
    device pW sg13_lv_pmos Y A VDD VDD w=0.30
    device nW sg13_lv_nmos Y A VSS VSS w=0.90
}
netlist::subckt PAIR_MIXED {A Y VDD VSS} {
    device pN sg13_lv_pmos Y A VDD VDD w=0.29
    device nW sg13_lv_nmos Y A VSS VSS w=0.30
}
netlist::subckt PAIR_NARROW {A Y VDD VSS} {
    device pN sg13_lv_pmos Y A VDD VDD w=0.15
    device nN sg13_lv_nmos Y A VSS VSS w=0.15
}

test distance-wide {a device of exactly 0.30 um has its contacts 0.255 um from the gate} {
    slice::contact_distance 0.30
} 0.255
test distance-narrow {a device just under 0.30 um sits on a dogbone, 0.285 um} {
    slice::contact_distance 0.29
} 0.285
test shared-wide {a PMOS and NMOS both at least 0.30 um share 0.255 um} {
    slice::shared_distance PAIR_WIDE pW nW
} 0.255
test shared-narrow {a PMOS and NMOS both under 0.30 um share 0.285 um} {
    slice::shared_distance PAIR_NARROW pN nN
} 0.285
test shared-mixed {a narrow PMOS beside a wide NMOS is refused} -body {
    slice::shared_distance PAIR_MIXED pN nW
} -returnCodes error -result {pN and nW must both be at least or both under 0.30 um wide, because they share their contact columns}
test shared-mixed-swapped {a wide PMOS beside a narrow NMOS is refused} -body {
    slice::shared_distance PAIR_MIXED nW pN
} -returnCodes error -result {nW and pN must both be at least or both under 0.30 um wide, because they share their contact columns}
test shared-missing {a device that the cell does not have fails} -body {
    slice::shared_distance PAIR_WIDE pX nW
} -returnCodes error -result {cell PAIR_WIDE has no device pX}
test distance-garbled {a width that is not a number fails} -body {
    slice::contact_distance 0.3u
} -returnCodes error -result {width "0.3u" is not a plain width above zero in um}
test distance-zero {a width of zero fails} -body {
    slice::contact_distance 0
} -returnCodes error -result {width "0" is not a plain width above zero in um}
cleanupTests
