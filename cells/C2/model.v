// C2 functional model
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
endmodule
