// ARRAY_MUTEX2 structural model: MUTEX2 between two C2 slices, stacked on another
`timescale 1ns / 1ps
`include "C2.v"
`include "MUTEX2.v"

module ARRAY_MUTEX2 (A_0_0, B_0_0, Q_0_0, R1_1_0, R2_1_0, G1_1_0, G2_1_0, A_2_0, B_2_0, Q_2_0,
                     A_0_1, B_0_1, Q_0_1, R1_1_1, R2_1_1, G1_1_1, G2_1_1, A_2_1, B_2_1, Q_2_1,
                     RESET_B_0, RESET_B_2);
    input A_0_0, B_0_0, R1_1_0, R2_1_0, A_2_0, B_2_0;
    input A_0_1, B_0_1, R1_1_1, R2_1_1, A_2_1, B_2_1;
    input RESET_B_0, RESET_B_2;
    output Q_0_0, G1_1_0, G2_1_0, Q_2_0, Q_0_1, G1_1_1, G2_1_1, Q_2_1;

    // Row 0
    C2 slice_0_0 (.A(A_0_0), .B(B_0_0), .RESET_B(RESET_B_0), .Q(Q_0_0));
    MUTEX2 slice_1_0 (.R1(R1_1_0), .R2(R2_1_0), .G1(G1_1_0), .G2(G2_1_0));
    C2 slice_2_0 (.A(A_2_0), .B(B_2_0), .RESET_B(RESET_B_2), .Q(Q_2_0));

    // Row 1
    C2 slice_0_1 (.A(A_0_1), .B(B_0_1), .RESET_B(RESET_B_0), .Q(Q_0_1));
    MUTEX2 slice_1_1 (.R1(R1_1_1), .R2(R2_1_1), .G1(G1_1_1), .G2(G2_1_1));
    C2 slice_2_1 (.A(A_2_1), .B(B_2_1), .RESET_B(RESET_B_2), .Q(Q_2_1));
endmodule
