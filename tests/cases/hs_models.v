// Plain behavioural models of the two kit cells the block uses (written here, not the kit's).
`timescale 1ns / 1ps
module sky130_fd_sc_hs__inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

module sky130_fd_sc_hs__dfrtn_1 (CLK_N, D, RESET_B, Q);
  input CLK_N, D, RESET_B;
  output reg Q;
  always @(negedge CLK_N or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else Q <= D;
endmodule
