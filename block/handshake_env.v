// Four-phase sender and receiver around egmull_pipeline that print every handshake as an HS trace line.
`timescale 1ns / 1ps
module egmull_handshake_env #(
  parameter TOKENS     = 12,
  parameter STALL_AT   = 4,            // token whose acknowledge is held back
  parameter MAX_EVENTS = 40 * TOKENS   // a clean token makes 8
) (
  output reg       reset,
  output reg       in_req,
  input            in_ack,
  input            out_req,
  output reg       out_ack,
  output reg [7:0] in_data,
  input      [7:0] out_data
);

  real    step;                        // ns, +step_ns=
  real    stall;                       // ns, +stall_ns=
  real    reset_time;                  // ns, +reset_ns=
  integer sent, received, events;
  reg     started, sender_done, receiver_done, finished, hung;

  function [7:0] token_value(input integer token);
    token_value = (37 * token + 11) % 256;
  endfunction

  // SETUP
  initial begin
    $timeformat(-9, 3, "", 0);
    if (!$value$plusargs("step_ns=%f", step))
      step = 1.0;
    if (!$value$plusargs("stall_ns=%f", stall))
      stall = 200.0;
    if (!$value$plusargs("reset_ns=%f", reset_time))
      reset_time = 10.0;
    reset = 1'b1;
    in_req = 1'b0;
    out_ack = 1'b0;
    in_data = 8'd0;
    sent = 0;
    received = 0;
    events = 0;
    started = 1'b0;
    sender_done = 1'b0;
    receiver_done = 1'b0;
    finished = 1'b0;
    hung = 1'b0;

    // The pipeline is cleared by its reset with both handshakes low.  Events
    // are counted from one step after the release, so the power-up edges out
    // of x are not counted.
    #(reset_time);
    reset = 1'b0;
    wait (in_ack === 1'b0 && out_req === 1'b0);
    #(step);
    started = 1'b1;
  end

  // SENDER
  initial begin : sender
    integer token;
    wait (started);
    for (token = 1; token <= TOKENS; token = token + 1) begin
      wait (in_ack === 1'b0);
      in_data = token_value(token);
      #(step);
      in_req = 1'b1;
      sent = token;
      $display("HS send %0d %0d %t", token, in_data, $realtime);
      wait (in_ack === 1'b1);
      #(step);
      in_req = 1'b0;
    end
    wait (in_ack === 1'b0);
    sender_done = 1'b1;
  end

  // RECEIVER
  initial begin
    wait (started);
    forever begin
      wait (out_req === 1'b1);

      // Read the data one scheduling step late, because a zero-delay data model
      // loads its last stage in the same time step as out_req rises.
      #0;
      received = received + 1;
      $display("HS recv %0d %0d %t", received, out_data, $realtime);
      if (received == STALL_AT)
        #(stall);
      else
        #(step);
      out_ack = 1'b1;

      wait (out_req === 1'b0);
      #(step);
      out_ack = 1'b0;
      if (received == TOKENS)
        receiver_done = 1'b1;
    end
  end

  // END OF RUN
  // A deadlock stops every event, so no end line is printed and the checker
  // reads the trace as a hang.
  initial begin
    wait (sender_done && receiver_done);
    $display("HS end sent=%0d received=%0d events=%0d %t", sent, received, events, $realtime);
    finished = 1'b1;
  end

  // EVENT LIMIT
  always @(events)
    if (events > MAX_EVENTS && !finished && !hung) begin
      hung = 1'b1;
      $display("HS hang events=%0d %t", events, $realtime);
      $finish;
    end

  // PROTOCOL MONITORS
  always @(in_req)
    if (started)
      events = events + 1;

  always @(out_ack)
    if (started)
      events = events + 1;

  always @(in_ack)
    if (started) begin
      events = events + 1;
      if (in_ack === 1'b1 && in_req !== 1'b1)
        $display("HS error in_ack rose while in_req is low %t", $realtime);
      else if (in_ack === 1'b0 && in_req !== 1'b0)
        $display("HS error in_ack fell while in_req is high %t", $realtime);
      else if (in_ack !== 1'b0 && in_ack !== 1'b1)
        $display("HS error in_ack is unknown %t", $realtime);
    end

  always @(out_req)
    if (started) begin
      events = events + 1;
      if (out_req === 1'b1 && out_ack !== 1'b0)
        $display("HS error out_req rose before out_ack fell %t", $realtime);
      else if (out_req === 1'b0 && out_ack !== 1'b1)
        $display("HS error out_req fell before out_ack rose %t", $realtime);
      else if (out_req !== 1'b0 && out_req !== 1'b1)
        $display("HS error out_req is unknown %t", $realtime);
    end

endmodule
