// Testbench of egmull_pipeline with its data latches between a four-phase sender and receiver.
`timescale 1ns / 1ps
module tb_pipeline;

  wire       in_req, in_ack, out_req, out_ack;
  wire [7:0] in_data, out_data;

  egmull_pipeline dut (
    .in_req(in_req), .in_ack(in_ack), .out_req(out_req), .out_ack(out_ack)
  );

  egmull_bundled_data data (
    .r1(in_ack), .r2(dut.r2), .r3(dut.r3), .r4(out_req),
    .in_data(in_data), .out_data(out_data)
  );

  egmull_handshake_env env (
    .in_req(in_req), .in_ack(in_ack), .out_req(out_req), .out_ack(out_ack),
    .in_data(in_data), .out_data(out_data)
  );

  // EMPTY PIPELINE AT START
  // c2_1 has no reset and powers up x, so every acknowledge is forced low while
  // in_req is low, which clears each stage to 0, and released before the first request.
  // out_req is a3 inverted and stays high until the release, and the environment
  // starts only once it has fallen.
  initial begin
    force dut.a1 = 1'b0;
    force dut.a2 = 1'b0;
    force dut.a3 = 1'b0;
    force dut.a4 = 1'b0;
    #0.5;
    release dut.a1;
    release dut.a2;
    release dut.a3;
    release dut.a4;
  end

  initial begin
    wait (env.finished);
    #1 $finish;
  end

endmodule
