# C2 schematic

netlist::subckt C2 {A B RESET_B Q VDD VSS} {
    # The switching stacks are at their widest and the keeper at its narrowest because the keeper
    # fight sets the margin. At slow_1p08V_125C, tools/sizing.tcl gives input trip points of
    # 0.896 V and 0.185 V, and QN reaches 0.215 V and 0.867 V against the keeper held fully on.
    # The output inverter balances the delay from the last input to Q into 5 fF at that corner
    # (269.3 ps rising and 270.3 ps falling).

    # Pull-down stack
    device nA sg13_lv_nmos QN A m_n VSS w=0.70
    device nB sg13_lv_nmos m_n B x VSS w=0.70
    device nR sg13_lv_nmos x RESET_B VSS VSS w=0.70

    # Pull-up stack and reset
    device pA sg13_lv_pmos QN A m_p VDD w=1.00
    device pB sg13_lv_pmos m_p B VDD VDD w=1.00
    device pR sg13_lv_pmos QN RESET_B VDD VDD w=1.00

    # Output inverter
    device pQ sg13_lv_pmos Q QN VDD VDD w=0.90
    device nQ sg13_lv_nmos Q QN VSS VSS w=0.55

    # Keeper, with its pull-down opened by reset
    device pK sg13_lv_pmos QN Q VDD VDD w=0.30
    device nK sg13_lv_nmos QN Q y VSS w=0.30
    device nRK sg13_lv_nmos y RESET_B VSS VSS w=0.30
}
