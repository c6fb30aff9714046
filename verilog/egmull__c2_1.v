// egmull__c2_1: two-input C-element whose output follows A and B when they agree and holds while they differ.
`timescale 1ns / 1ps
primitive egmull__c2_1_state (Y, A, B);
  output Y;
  input A, B;
  reg Y;
  table
  // A B : Y : Y+
     0 0 : ? : 0;
     1 1 : ? : 1;
     0 1 : ? : -;
     1 0 : ? : -;
     x 0 : 0 : 0;
     x 0 : 1 : x;
     x 1 : 1 : 1;
     x 1 : 0 : x;
     0 x : 0 : 0;
     0 x : 1 : x;
     1 x : 1 : 1;
     1 x : 0 : x;
     x x : ? : x;
  endtable
endprimitive

module egmull__c2_1 (A, B, Y, VPWR, VGND, VPB, VNB);
  input A;
  input B;
  output Y;
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  egmull__c2_1_state state (Y, A, B);
endmodule
