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
        (A => Q) = (0.14705, 0.15488);
        (B => Q) = (0.14704, 0.15438);
        (RESET_B => Q) = 0.21477;
        if (A && B) (RESET_B => Q) = 0.15443;
        $width(negedge RESET_B, 0.14539);
        $recrem(posedge RESET_B, negedge A, 0.15039, -0.069336);
        $recrem(posedge RESET_B, negedge B, 0.15625, -0.069336);
    endspecify
endmodule
