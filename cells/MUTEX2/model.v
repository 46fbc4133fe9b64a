// MUTEX2 functional model
`timescale 1ns / 1ps

module MUTEX2 (R1, R2, G1, G2);
    input R1, R2;
    output reg G1, G2;

    initial begin
        G1 = 1'b0;
        G2 = 1'b0;
    end

    // Grant the first request and hold it while it stays high. Requests that rise in the same time
    // step are a tie that only the transistors decide, so both grants go unknown until one falls.
    always @(R1 or R2) begin
        if (!R1)
            G1 = 1'b0;
        if (!R2)
            G2 = 1'b0;
        if (R1 && R2 && G1 !== 1'b1 && G2 !== 1'b1) begin
            G1 = 1'bx;
            G2 = 1'bx;
        end else begin
            if (R1 && G2 === 1'b0)
                G1 = 1'b1;
            if (R2 && G1 === 1'b0)
                G2 = 1'b1;
        end
    end
endmodule
