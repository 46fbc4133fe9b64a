# C2A schematic

netlist::subckt C2A {A P Q VDD VSS} {
    # P sits only in the pull-down stack, so it gates the rise of Q and A alone clears it. The stack
    # and the pull-up fill their bands. At slow_1p08V_125C, tools/sizing.tcl gives input trip points
    # of 0.774 V and 0.230 V, and QN reaches 0.130 V and 0.875 V against the keeper held fully on.
    # Narrower devices cost margin for little area: pA at 0.50 um lets the keeper win the QN rise
    # (0.502 V), and the stack at 0.50 um slows the rise of Q by 38 %. Keeper and inverter are C2's.

    # Pull-down stack
    device nA sg13_lv_nmos QN A m_n VSS w=0.70
    device nP sg13_lv_nmos m_n P VSS VSS w=0.70

    # Pull-up
    device pA sg13_lv_pmos QN A VDD VDD w=1.00

    # Output inverter
    device pQ sg13_lv_pmos Q QN VDD VDD w=0.90
    device nQ sg13_lv_nmos Q QN VSS VSS w=0.55

    # Keeper
    device pK sg13_lv_pmos QN Q VDD VDD w=0.30
    device nK sg13_lv_nmos QN Q VSS VSS w=0.30
}
