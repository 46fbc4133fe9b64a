# MUTEX2 schematic

netlist::subckt MUTEX2 {R1 R2 G1 G2 VDD VSS} {
    # Cross-coupled NAND2 latch on FB1 and FB2, with the requests next to the outputs so the
    # latch pair sits on VSS and keeps its full gain while both requests are high. Each latch node
    # feeds back into the other NAND and sources the other side's filter PMOS. A grant rises only
    # once its own node is a PMOS threshold below the other, so it stays low while FB1 and FB2 hang
    # together at the balance point.
    #
    # tools/sizing.tcl MUTEX2 -sweep at 8535b51 (54 points, schematic) ranks the latch by its
    # resolution at a 1 fs separation at slow. Both latch widths shorten it, so the PMOS takes its
    # whole 1.00 um band and the NMOS stack its whole 0.70 um.
    # The drawn filter (PMOS 0.40, NMOS 0.45 um) ranks 14th, 6 % slower to resolve than the first
    # (0.30, 0.15 um). The wider NMOS makes the falling grant cross the rising one at 2.6 % of the
    # supply on a hand-over, not at 17 %, and the wider PMOS brings a lone request into 5 fF from
    # 253 ps to 230 ps. At slow this gives tau 81 ps and 1096 ps from request to grant at 1 fs.

    # Latch, side 1: FB1 = !(R1 & FB2)
    device nR1 sg13_lv_nmos FB1 R1 s1 VSS w=0.70
    device nF1 sg13_lv_nmos s1 FB2 VSS VSS w=0.70
    device pR1 sg13_lv_pmos FB1 R1 VDD VDD w=1.00
    device pF1 sg13_lv_pmos FB1 FB2 VDD VDD w=1.00

    # Latch, side 2: FB2 = !(R2 & FB1)
    device nR2 sg13_lv_nmos FB2 R2 s2 VSS w=0.70
    device nF2 sg13_lv_nmos s2 FB1 VSS VSS w=0.70
    device pR2 sg13_lv_pmos FB2 R2 VDD VDD w=1.00
    device pF2 sg13_lv_pmos FB2 FB1 VDD VDD w=1.00

    # Filters: G1 is pulled to FB2 when FB1 is low
    device pG1 sg13_lv_pmos G1 FB1 FB2 VDD w=0.40
    device nG1 sg13_lv_nmos G1 FB1 VSS VSS w=0.45
    device pG2 sg13_lv_pmos G2 FB2 FB1 VDD w=0.40
    device nG2 sg13_lv_nmos G2 FB2 VSS VSS w=0.45
}
