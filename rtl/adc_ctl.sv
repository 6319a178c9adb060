`timescale 1ns / 1ps

// The ngspice Icarus shim carries each port in one 32-bit word and hangs on a
// wider one, so the outputs are split, top bits first. The shim lists every port
// from its left index, so the d_cosim node lists run from in[4] and out[92] down.
module adc_ctl #(
  parameter int CAL_REPEATS = 1
) (
  input  wire [4:0]   in,
  output wire [92:64] out_high,
  output wire [63:32] out_mid,
  output wire [31:0]  out_low
);

  wire [92:0] out;

  sar_controller #(.CAL_REPEATS(CAL_REPEATS)) controller (
    .clk      (in[0]),
    .rst_n    (in[1]),
    .en       (in[2]),
    .cal      (in[3]),
    .comp_out (in[4]),
    .dp       (out[37:0]),
    .dn       (out[75:38]),
    .sample   (out[76]),
    .comp_clk (out[77]),
    .cm_en    (out[78]),
    .pd       (out[79]),
    .dout     (out[89:80]),
    .valid    (out[90]),
    .cal_done (out[91]),
    .cal_err  (out[92])
  );

  assign out_high = out[92:64];
  assign out_mid = out[63:32];
  assign out_low = out[31:0];

endmodule
