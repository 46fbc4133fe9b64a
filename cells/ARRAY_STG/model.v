// ARRAY_STG structural model
`timescale 1ns / 1ps

module ARRAY_STG (RIN_0, AIN_0, ENR_0, EN_0, AOUT_1, ROUT_1, ENR_1, EN_1, RESET_B);
    input RIN_0, ENR_0, AOUT_1, ENR_1, RESET_B;
    output AIN_0, EN_0, ROUT_1, EN_1;
    wire REQ_1, ACK_1;

    STG stage_0 (.RIN(RIN_0), .AOUT(ACK_1), .ENR(ENR_0), .RESET_B(RESET_B), .AIN(AIN_0), .ROUT(REQ_1), .EN(EN_0));
    STG stage_1 (.RIN(REQ_1), .AOUT(AOUT_1), .ENR(ENR_1), .RESET_B(RESET_B), .AIN(ACK_1), .ROUT(ROUT_1), .EN(EN_1));
endmodule
