// Testbench that prints the levels and edge delays of the c2r_1 model, its reset among them.
`timescale 1ns / 1ps
`ifndef STEP
`define STEP 100000
`endif

module tb_cells;
  reg a, b, r;
  wire y;
  realtime start, y_changed;

  egmull__c2r_1 c2r (.A(a), .B(b), .R(r), .Y(y));

  always @(y) y_changed = $realtime;

  // The step must be longer than every delay, so each edge has settled
  // before its time is printed.
  task step;
    #(`STEP);
  endtask

  initial begin
    a = 0; b = 1; r = 1;
    step;
    $display("LEVEL c2r_reset_inputs_apart %b", y);

    // RELEASE WITH THE INPUTS APART
    r = 0; step;
    $display("LEVEL c2r_released_apart %b", y);

    // C-ELEMENT EDGES
    start = $realtime; a = 1; step;
    $display("DELAY c2r_A_rise %.3f", y_changed - start);
    b = 0; step;
    $display("LEVEL c2r_hold_high_b_low %b", y);
    start = $realtime; a = 0; step;
    $display("DELAY c2r_A_fall %.3f", y_changed - start);
    a = 1; step;
    start = $realtime; b = 1; step;
    $display("DELAY c2r_B_rise %.3f", y_changed - start);
    a = 0; step;
    start = $realtime; b = 0; step;
    $display("DELAY c2r_B_fall %.3f", y_changed - start);

    // RESET EDGES
    a = 1; b = 1; step;
    start = $realtime; r = 1; step;
    $display("DELAY c2r_R_fall %.3f", y_changed - start);
    $display("LEVEL c2r_reset_inputs_high %b", y);
    start = $realtime; r = 0; step;
    $display("DELAY c2r_R_rise %.3f", y_changed - start);
    $display("LEVEL c2r_released_high %b", y);
    b = 0; step;
    r = 1; step;
    r = 0; step;
    $display("LEVEL c2r_cleared_from_high %b", y);

    // UNKNOWN RESET
    a = 1; b = 1; step;
    r = 1'bx; step;
    $display("LEVEL c2r_reset_unknown_inputs_high %b", y);
    a = 0; b = 0; step;
    $display("LEVEL c2r_reset_unknown_inputs_low %b", y);
    $display("END");
    $finish;
  end
endmodule
