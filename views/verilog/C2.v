// C2 functional model, specify delays written by char/verilog.tcl from ihp_async_typ_1p20V_25C.lib
`timescale 1ns / 1ps

module C2 (A, B, RESET_B, Q);
    input A, B, RESET_B;
    output reg Q;

    // Follow the inputs when they agree, hold otherwise
    always @(A or B or RESET_B) begin
        if (!RESET_B)
            Q = 1'b0;
        else if (A && B)
            Q = 1'b1;
        else if (!A && !B)
            Q = 1'b0;
    end

    specify
        (A => Q) = (0.1989, 0.2181);
        (B => Q) = (0.20093, 0.21653);
        (RESET_B => Q) = (0.2061, 0.11727);
        $width(negedge RESET_B, 0.052706);
        $recrem(posedge RESET_B, negedge A, 0.1416, -0.10596);
        $recrem(posedge RESET_B, negedge B, 0.14453, -0.10596);
    endspecify
endmodule
