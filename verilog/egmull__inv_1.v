// egmull__inv_1: functional model (a hand-written stand-in until step 3
// generates the models from Liberty).
`timescale 1ns / 1ps
module egmull__inv_1 (A, Y, VPWR, VGND, VPB, VNB);
  input A;
  output Y;
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  assign Y = ~A;
endmodule
