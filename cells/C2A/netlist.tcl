# C2A schematic

netlist::subckt C2A {A P Q VDD VSS} {
    # P sits only in the pull-down stack, so it gates the rise of Q and A alone clears it. The keeper
    # pull-up is cut by P and the pull-down by A, so neither half conducts against an edge that
    # switches Q. tools/sizing.tcl C2A -sweep at 6b238dd ranks these sizes first: 145.2 ps worst
    # edge at slow and 18.81 fJ a cycle at typ, both on the schematic.

    # Pull-down stack
    device nA sg13_lv_nmos QN A m_n VSS w=0.70
    device nP sg13_lv_nmos m_n P VSS VSS w=0.70

    # Pull-up
    device pA sg13_lv_pmos QN A VDD VDD w=0.80

    # Keeper pull-up, cut when P is high
    device pKP sg13_lv_pmos kp P VDD VDD w=0.15
    device pKQ sg13_lv_pmos QN Q kp VDD w=0.15

    # Keeper pull-down, cut when A is low
    device nKA sg13_lv_nmos kn A VSS VSS w=0.15
    device nKQ sg13_lv_nmos QN Q kn VSS w=0.15

    # Output inverter
    device pQ sg13_lv_pmos Q QN VDD VDD w=0.90
    device nQ sg13_lv_nmos Q QN VSS VSS w=0.55
}
