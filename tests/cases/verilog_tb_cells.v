// Testbench that prints the levels and edge delays of the inv_1 and c2_1 models.
`timescale 1ns / 1ps
`ifndef STEP
`define STEP 100000
`endif

module tb_cells;
  reg a, b, i;
  wire y, z;
  realtime start, y_changed, z_changed;

  egmull__c2_1 c2 (.A(a), .B(b), .Y(y));
  egmull__inv_1 inv (.A(i), .Y(z));

  always @(y) y_changed = $realtime;
  always @(z) z_changed = $realtime;

  // The step must be longer than every delay, so each edge has settled
  // before its time is printed.
  task step;
    #(`STEP);
  endtask

  initial begin
    a = 0; b = 0; i = 0;
    step;
    $display("LEVEL c2_both_low %b", y);
    $display("LEVEL inv_low %b", z);

    // INVERTER EDGES
    start = $realtime; i = 1; step;
    $display("DELAY inv_A_fall %.3f", z_changed - start);
    $display("LEVEL inv_high %b", z);
    start = $realtime; i = 0; step;
    $display("DELAY inv_A_rise %.3f", z_changed - start);

    // C-ELEMENT EDGES
    a = 1; step;
    $display("LEVEL c2_hold_low_a_high %b", y);
    start = $realtime; b = 1; step;
    $display("DELAY c2_B_rise %.3f", y_changed - start);
    $display("LEVEL c2_both_high %b", y);
    a = 0; step;
    $display("LEVEL c2_hold_high_a_low %b", y);
    start = $realtime; b = 0; step;
    $display("DELAY c2_B_fall %.3f", y_changed - start);
    b = 1; step;
    $display("LEVEL c2_hold_low_b_high %b", y);
    start = $realtime; a = 1; step;
    $display("DELAY c2_A_rise %.3f", y_changed - start);
    b = 0; step;
    $display("LEVEL c2_hold_high_b_low %b", y);
    start = $realtime; a = 0; step;
    $display("DELAY c2_A_fall %.3f", y_changed - start);

    // UNKNOWN INPUTS
    b = 1'bx; step;
    $display("LEVEL c2_low_b_unknown %b", y);
    a = 1; b = 1; step;
    a = 1'bx; step;
    $display("LEVEL c2_high_a_unknown %b", y);
    a = 1; b = 0; step;
    a = 1'bx; step;
    $display("LEVEL c2_high_a_unknown_b_low %b", y);
    $display("END");
    $finish;
  end
endmodule
