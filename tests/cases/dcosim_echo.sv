// ============================================================================================
// dcosim_echo -- test input of the benches' runner: a one-flop design for a d_cosim deck
// Ports : clk, d in; q out (q takes d at each rising clk edge)
// ============================================================================================
`timescale 1ns/1ps
module dcosim_echo (input logic clk, input logic d, output logic q);
    always_ff @(posedge clk) q <= d;
endmodule
