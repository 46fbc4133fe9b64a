# C2 schematic

netlist::subckt C2 {A B RESET_B Q VDD VSS} {
    # Symmetric static C-element: each side has two A-B paths in opposite order, and a bridge joins
    # their inner nodes only while they hold the stored value, so no input edge fights a keeper and
    # every input gate drives the edge. The bridges take their gate from QK, a copy of Q that the
    # output load does not slow, so the cell commits a reset or a release as soon as QN has moved. The conventional form needs four more
    # input gates for its keeper; drawn with every input device in the lower row it characterised
    # at 3.78 fF on A, past the 3.23 fF that A may reach.
    #
    # tools/sizing.tcl C2 -sweep at 6b238dd ranks paths of 0.30/0.40 um first within 1.40 um of gate
    # on each input (180.1 ps worst edge at slow). The PMOS paths are 0.38 um, 3.1 ps slower, because
    # the drawn cell then characterises B at 3.14 fF, 2 % inside its bound, and 0.40 um leaves 0.5 %.
    # The bridges are at the least width because they only hold QN. nR carries both paths and takes
    # all the height that its column allows.

    # Pull-down paths, opened by reset at their shared foot
    device nA1 sg13_lv_nmos m1 A rf VSS w=0.30
    device nB1 sg13_lv_nmos QN B m1 VSS w=0.30
    device nB2 sg13_lv_nmos m2 B rf VSS w=0.30
    device nA2 sg13_lv_nmos QN A m2 VSS w=0.30
    device nR sg13_lv_nmos rf RESET_B VSS VSS w=0.90

    # Pull-up paths and reset
    device pA1 sg13_lv_pmos n1 A VDD VDD w=0.38
    device pB1 sg13_lv_pmos QN B n1 VDD w=0.38
    device pB2 sg13_lv_pmos n2 B VDD VDD w=0.38
    device pA2 sg13_lv_pmos QN A n2 VDD w=0.38
    device pR sg13_lv_pmos QN RESET_B VDD VDD w=0.30

    # Keeper bridges and their gate
    device nK sg13_lv_nmos m1 QK m2 VSS w=0.15
    device pK sg13_lv_pmos n1 QK n2 VDD w=0.15
    device pQK sg13_lv_pmos QK QN VDD VDD w=0.30
    device nQK sg13_lv_nmos QK QN VSS VSS w=0.30

    # Output inverter
    device pQ sg13_lv_pmos Q QN VDD VDD w=0.90
    device nQ sg13_lv_nmos Q QN VSS VSS w=0.70
}
