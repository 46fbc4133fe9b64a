# STG schematic

source [file join $netlist::root cells C2 netlist.tcl]
source [file join $netlist::root cells C2A netlist.tcl]

netlist::subckt STG {RIN AOUT ENR RESET_B AIN ROUT EN VDD VSS} {
    # Semi-decoupled four-phase latch controller (Furber and Day). The input core takes a request only
    # while the returned enable ENR says the latch is open, and the latch core closes the latch only
    # while the output channel is idle, so a full stage frees its input channel at once and every stage
    # holds a word. AIN is the input state gated by ENR, so it rises only after the enable has crossed
    # the latch row. EN high closes the latches. ROUT is ENR buffered, so the word is held at Q before
    # the next stage sees its request.
    #
    #   step  event            then
    #   1     RIN+             A+ (ENR low)
    #   2     A+               EN+ (AOUT low), the latches close
    #   3     ENR+             AIN+, ROUT+
    #   4     RIN-             A-, AIN-; the stage stays full
    #   5     AOUT+            EN- once A is low, the latches open
    #   6     ENR-             ROUT-; a waiting RIN raises A again
    #   7     AOUT-            EN+ for a waiting word
    #
    # Kept, not driven, in these states (inputs RIN AOUT ENR):
    #   idle empty 000        in.QN high, latch.QN high
    #   idle full 001         latch.QN low
    #   full, RIN high 101    in.QN high, latch.QN low
    #   AIN high, RIN high 101 after step 3    in.QN low
    #   emptied, AOUT high 110 with A high     latch.QN high, ack.QN high
    #
    # The three cores are the C2 and C2A slices as drawn, so their keepers follow the same rule.
    #
    # Semi-decoupled rather than fully decoupled: make stg-study (benches/stg_study.tcl) runs both on
    # their schematics in the two-stage bench, and both take exactly two words, but the fully decoupled
    # controller needs two NOR gates on the bubble path, so its cycle is 1162.3 ps against 1003.4 ps at
    # typ and 1856.5 ps against 1605.8 ps at slow (RIN to AIN 457.3 against 331.5 ps at typ), as the
    # plan's ring probe found (10 to 14 %). In return a full stage reopens its latches only after RIN
    # has fallen, so a sender that holds RIN high keeps them closed that long.

    # Input core A = C(RIN, not ENR), latch core EN = C(A, not AOUT), acknowledge core AIN = A and ENR
    inst in C2 ENRB RIN RESET_B A VDD VSS
    inst latch C2 A AOUTB RESET_B EN VDD VSS
    inst ack C2A A ENR AIN VDD VSS

    # ENR inverted for the input core, and inverted again as ROUT
    device pENRB sg13_lv_pmos ENRB ENR VDD VDD w=0.90
    device nENRB sg13_lv_nmos ENRB ENR VSS VSS w=0.70
    device pROUT sg13_lv_pmos ROUT ENRB VDD VDD w=0.90
    device nROUT sg13_lv_nmos ROUT ENRB VSS VSS w=0.70

    # AOUT inverted for the latch core
    device pAOUTB sg13_lv_pmos AOUTB AOUT VDD VDD w=0.90
    device nAOUTB sg13_lv_nmos AOUTB AOUT VSS VSS w=0.70
}
