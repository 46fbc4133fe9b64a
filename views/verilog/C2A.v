// C2A functional model, specify delays written by char/verilog.tcl from ihp_async_typ_1p20V_25C.lib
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

    specify
        (A => Q) = (0.11145, 0.11137);
        (P => Q) = 0.11777;
    endspecify
endmodule
