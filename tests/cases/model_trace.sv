`timescale 1ns / 1ps

// trace of sar_controller for tests/test_model.py
// MODE 0 decides at random, 1 always "element above", 2 always "below"
module model_trace;
  parameter int K = 7;
  parameter int MODE = 0;

  logic clk = 0, rst_n = 0, en = 0, cal = 0, comp_out = 0;
  logic [37:0] dp, dn;
  logic sample, comp_clk, cm_en, pd, valid, cal_done, cal_err;
  logic [9:0] dout;
  logic decision, tracing = 0;
  int seed = 11;
  int trace;

  sar_controller #(.CAL_REPEATS(K)) dut (.*);

  always #31.25 clk = ~clk;

  // in a calibration the controller inverts the decision of every exchanged measurement
  always @(posedge comp_clk) if (tracing) begin
    if (MODE == 0)
      decision = $urandom(seed) & 1;
    else
      decision = (MODE == 1) ^ dut.swapped;
    $fdisplay(trace, "S %b %b %0d", dp, dn, decision);
    comp_out <= #5 decision;
  end

  always @(negedge cm_en) if (tracing) $fdisplay(trace, "R %b %b", dp, dn);
  always @(negedge sample) if (tracing) $fdisplay(trace, "H %b %b", dp, dn);
  always @(posedge clk) if (valid) $fdisplay(trace, "V %0d", dout);
  always @(posedge cal_done) $fdisplay(trace, "E %0d", cal_err);

  initial begin
    trace = $fopen("trace.txt", "w");
    #100 rst_n = 1;
    tracing = 1;
    #100 en = 1;
    wait (cal_done);
    repeat (40 * 16) @(posedge clk);
    $fclose(trace);
    $finish;
  end
endmodule
