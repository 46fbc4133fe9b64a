// C2A functional model
`timescale 1ns / 1ps

module C2A (A, P, Q);
    input A, P;
    output reg Q;

    // Rise when A and P are high, fall when A falls, hold otherwise
    always @(A or P) begin
        if (!A)
            Q = 1'b0;
        else if (P)
            Q = 1'b1;
    end
endmodule
