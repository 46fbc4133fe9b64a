// STG functional model, copied from cells/STG/model.v by make views
`timescale 1ns / 1ps

module STG (RIN, AOUT, ENR, RESET_B, AIN, ROUT, EN);
    input RIN, AOUT, ENR, RESET_B;
    output AIN, ROUT, EN;
    reg A, EN, AIN;

    // Input core, latch core and acknowledge core, each holding when its inputs disagree
    always @(RIN or AOUT or ENR or RESET_B or A or EN) begin
        if (!RESET_B) begin
            A = 1'b0;
            EN = 1'b0;
        end else begin
            if (RIN && !ENR)
                A = 1'b1;
            else if (!RIN && ENR)
                A = 1'b0;
            if (A && !AOUT)
                EN = 1'b1;
            else if (!A && AOUT)
                EN = 1'b0;
        end
        if (A && ENR)
            AIN = 1'b1;
        else if (!A)
            AIN = 1'b0;
    end

    assign ROUT = ENR;
endmodule
