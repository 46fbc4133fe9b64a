// ARRAY_C2 structural model: two columns of two stacked C2 slices
`timescale 1ns / 1ps
`include "C2.v"

module ARRAY_C2 (A_0_0, B_0_0, Q_0_0, A_0_1, B_0_1, Q_0_1, RESET_B_0,
                 A_1_0, B_1_0, Q_1_0, A_1_1, B_1_1, Q_1_1, RESET_B_1);
    input A_0_0, B_0_0, A_0_1, B_0_1, RESET_B_0;
    input A_1_0, B_1_0, A_1_1, B_1_1, RESET_B_1;
    output Q_0_0, Q_0_1, Q_1_0, Q_1_1;

    C2 slice_0_0 (.A(A_0_0), .B(B_0_0), .RESET_B(RESET_B_0), .Q(Q_0_0));
    C2 slice_0_1 (.A(A_0_1), .B(B_0_1), .RESET_B(RESET_B_0), .Q(Q_0_1));
    C2 slice_1_0 (.A(A_1_0), .B(B_1_0), .RESET_B(RESET_B_1), .Q(Q_1_0));
    C2 slice_1_1 (.A(A_1_1), .B(B_1_1), .RESET_B(RESET_B_1), .Q(Q_1_1));
endmodule
