# ARRAY_STG schematic

source [file join $netlist::root cells STG netlist.tcl]

# Two stages stacked: ROUT of the lower meets RIN of the upper, AIN of the upper drives AOUT of the lower
netlist::subckt ARRAY_STG {RIN_0 AIN_0 ENR_0 EN_0 AOUT_1 ROUT_1 ENR_1 EN_1 RESET_B VDD VSS} {
    inst stage_0 STG RIN_0 ACK_1 ENR_0 RESET_B AIN_0 REQ_1 EN_0 VDD VSS
    inst stage_1 STG REQ_1 AOUT_1 ENR_1 RESET_B ACK_1 ROUT_1 EN_1 VDD VSS
}
