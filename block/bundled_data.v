// Behavioural data latches of the four pipeline stages, each loaded from the stage before it as its request rises.
`timescale 1ns / 1ps
module egmull_bundled_data (
  input        r1,
  input        r2,
  input        r3,
  input        r4,
  input  [7:0] in_data,
  output [7:0] out_data
);

  wire [4:1] request = {r4, r3, r2, r1};
  reg  [4:1] seen;                     // request levels at the last pass
  reg  [7:0] stage1, stage2, stage3, stage4;

  assign out_data = stage4;

  // Zero marks a stage that was never loaded, since no token value is zero.
  initial begin
    seen = 4'b0000;
    stage1 = 8'd0;
    stage2 = 8'd0;
    stage3 = 8'd0;
    stage4 = 8'd0;
  end

  // LOAD ON RISING REQUEST
  // The stages are loaded in order in one block. The zero-delay cells can carry
  // a token through several empty stages in one time step, and a block per stage
  // would then race against the stage before it.
  always @(request) begin
    if (request[1] === 1'b1 && seen[1] !== 1'b1)
      stage1 = in_data;
    if (request[2] === 1'b1 && seen[2] !== 1'b1)
      stage2 = stage1;
    if (request[3] === 1'b1 && seen[3] !== 1'b1)
      stage3 = stage2;
    if (request[4] === 1'b1 && seen[4] !== 1'b1)
      stage4 = stage3;
    seen = request;
  end

endmodule
