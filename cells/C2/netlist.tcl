# C2 schematic

netlist::subckt C2 {A B RESET_B Q VDD VSS} {
    # Symmetric static C-element: two A-B paths in opposite order on each side, bridged by a device
    # that Q turns on only while the paths it joins would hold the stored value, so the keeper never
    # opposes an input edge and every input gate also drives an edge. The conventional form needs
    # four more input gates for its keeper, which put A 34 % above its former capacitance in a drawn
    # trial. Sizes are placeholders until the sweep.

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

    # Keeper bridges
    device nK sg13_lv_nmos m1 Q m2 VSS w=0.15
    device pK sg13_lv_pmos n1 Q n2 VDD w=0.15

    # Output inverter
    device pQ sg13_lv_pmos Q QN VDD VDD w=0.90
    device nQ sg13_lv_nmos Q QN VSS VSS w=0.70
}
