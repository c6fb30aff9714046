// Functional inverter model, kept until the models are generated from Liberty.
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
