// Testbench that prints the levels and edge delays of the inv_2, buf_2 and tie_1 models.
`timescale 1ns / 1ps
`ifndef STEP
`define STEP 100000
`endif

module tb_cells;
  reg i, j;
  wire hi, lo, y, z;
  realtime start, y_changed, z_changed;

  egmull__tie_1 tie (.HI(hi), .LO(lo));
  egmull__inv_2 inv (.A(i), .Y(y));
  egmull__buf_2 buf2 (.A(j), .Y(z));

  always @(y) y_changed = $realtime;
  always @(z) z_changed = $realtime;

  // The step must be longer than every delay, so each edge has settled
  // before its time is printed.
  task step;
    #(`STEP);
  endtask

  initial begin
    i = 0; j = 0;
    step;
    $display("LEVEL tie_hi %b", hi);
    $display("LEVEL tie_lo %b", lo);
    $display("LEVEL inv2_low %b", y);
    $display("LEVEL buf2_low %b", z);

    // INVERTER EDGES
    start = $realtime; i = 1; step;
    $display("DELAY inv2_A_fall %.3f", y_changed - start);
    $display("LEVEL inv2_high %b", y);
    start = $realtime; i = 0; step;
    $display("DELAY inv2_A_rise %.3f", y_changed - start);

    // BUFFER EDGES
    start = $realtime; j = 1; step;
    $display("DELAY buf2_A_rise %.3f", z_changed - start);
    $display("LEVEL buf2_high %b", z);
    start = $realtime; j = 0; step;
    $display("DELAY buf2_A_fall %.3f", z_changed - start);
    $display("END");
    $finish;
  end
endmodule
