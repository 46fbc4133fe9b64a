// ARRAY_C2A structural model: C2A between two C2 slices, on one and under another
`timescale 1ns / 1ps
`include "C2.v"
`include "C2A.v"

module ARRAY_C2A (A_0_0, B_0_0, Q_0_0, A_1_0, B_1_0, Q_1_0, RESET_B_1_0,
                  A_0_1, B_0_1, Q_0_1, A_1_1, P_1_1, Q_1_1, A_2_1, B_2_1, Q_2_1, RESET_B_2_1,
                  A_0_2, B_0_2, Q_0_2, A_1_2, B_1_2, Q_1_2, RESET_B_1_2, RESET_B_0);
    input A_0_0, B_0_0, A_1_0, B_1_0, RESET_B_1_0;
    input A_0_1, B_0_1, A_1_1, P_1_1, A_2_1, B_2_1, RESET_B_2_1;
    input A_0_2, B_0_2, A_1_2, B_1_2, RESET_B_1_2, RESET_B_0;
    output Q_0_0, Q_1_0, Q_0_1, Q_1_1, Q_2_1, Q_0_2, Q_1_2;

    // Row 0
    C2 slice_0_0 (.A(A_0_0), .B(B_0_0), .RESET_B(RESET_B_0), .Q(Q_0_0));
    C2 slice_1_0 (.A(A_1_0), .B(B_1_0), .RESET_B(RESET_B_1_0), .Q(Q_1_0));

    // Row 1
    C2 slice_0_1 (.A(A_0_1), .B(B_0_1), .RESET_B(RESET_B_0), .Q(Q_0_1));
    C2A slice_1_1 (.A(A_1_1), .P(P_1_1), .Q(Q_1_1));
    C2 slice_2_1 (.A(A_2_1), .B(B_2_1), .RESET_B(RESET_B_2_1), .Q(Q_2_1));

    // Row 2
    C2 slice_0_2 (.A(A_0_2), .B(B_0_2), .RESET_B(RESET_B_0), .Q(Q_0_2));
    C2 slice_1_2 (.A(A_1_2), .B(B_1_2), .RESET_B(RESET_B_1_2), .Q(Q_1_2));
endmodule
