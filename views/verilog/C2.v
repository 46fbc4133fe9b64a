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
        (A => Q) = (0.13922, 0.14218);
        (B => Q) = (0.13947, 0.14243);
        (RESET_B => Q) = 0.19803;
        if (A && B) (RESET_B => Q) = 0.14673;
        $width(negedge RESET_B, 0.1327);
        $recrem(posedge RESET_B, negedge A, 0.091797, -0.063477);
        $recrem(posedge RESET_B, negedge B, 0.090332, -0.063477);
    endspecify
endmodule
