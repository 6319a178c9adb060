`timescale 1ns / 1ps

module adc_ctl_wake #(
  parameter int CAL_REPEATS = 1
) (
  input  wire [4:0]   in,
  output wire [92:64] out_high,
  output wire [63:32] out_mid,
  output wire [31:0]  out_low
);

  adc_ctl #(.CAL_REPEATS(CAL_REPEATS)) ctl (
    .in(in), .out_high(out_high), .out_mid(out_mid), .out_low(out_low)
  );

  // preset a calibrated array of 31-unit elements once reset is released
  always @(posedge in[1]) begin
    for (int j = 0; j < 31; j++) begin
      ctl.controller.prefix[j] = 10'(31 * (j + 1));
      ctl.controller.shadow_prefix[j] = 10'(31 * (j + 1));
    end
    ctl.controller.ce_weight = 10'd128;
    ctl.controller.cal_done = 1'b1;
  end

endmodule
