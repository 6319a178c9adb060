`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 62.5;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        en = 1'bx;
  logic        cal = 1'bx;
  logic        comp_out = 1'bx;
  logic [37:0] dp, dn;
  logic        sample, comp_clk, cm_en, pd, valid, cal_done, cal_err;
  logic [9:0]  dout;

  sar_controller dut (
    .clk, .rst_n, .en, .cal, .comp_out, .dp, .dn, .sample, .comp_clk, .cm_en, .pd,
    .dout, .valid, .cal_done, .cal_err
  );

  int unknown_outputs = 0;

  task automatic check(input string moment);
    logic [92:0] outputs;
    int count = 0;
    outputs = {cal_err, cal_done, valid, dout, pd, cm_en, comp_clk, sample, dn, dp};
    for (int i = 0; i < 93; i++)
      if ($isunknown(outputs[i]))
        count++;
    $display("%s: %0d unknown output bits", moment, count);
    unknown_outputs += count;
  endtask

  task automatic clock_cycle();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  initial begin
    // inputs start unknown, as at power-up
    #5;
    rst_n = 1'b0;
    en = 1'b0;
    cal = 1'b0;
    comp_out = 1'b0;
    clk = 1'b0;
    #1;
    check("reset, EN low, no clock");
    clock_cycle();
    check("reset, EN low, one clock");

    en = 1'b1;
    #1;
    check("reset, EN high");
    clock_cycle();
    check("reset, EN high, one clock");

    rst_n = 1'b1;
    en = 1'b0;
    #1;
    check("released, EN low");
    clock_cycle();
    check("released, EN low, one clock");

    en = 1'b1;
    repeat (8) clock_cycle();
    check("released, EN high, eight clocks");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
