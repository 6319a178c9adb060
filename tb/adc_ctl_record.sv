`timescale 1ns / 1ps

module adc_ctl_record #(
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

  // each measured weight in 1/16 unit as it is stored, then the prefix sums
  // that conversions use; the file lands in the run folder of the deck
  integer file, decisions;

  initial file = $fopen("weights.txt", "w");
  initial decisions = $fopen("decisions.txt", "w");

  always @(posedge in[0]) begin
    if (ctl.controller.element_done && ctl.controller.en_sync) begin
      if (ctl.controller.done_element == 5'd0)
        $fwrite(file, "weight 0 %0d\n", ctl.controller.ce_new);
      else
        $fwrite(file, "weight %0d %0d\n", ctl.controller.done_element, ctl.controller.element_new);
    end
  end

  // level k and binary code b of each conversion, as DOUT takes them
  always @(posedge in[0]) begin
    if (ctl.controller.result_ready && ctl.controller.en_sync) begin
      $fwrite(decisions, "conversion %0d %0d\n", ctl.controller.level, ctl.controller.bits);
      $fflush(decisions);
    end
  end

  always @(posedge ctl.controller.cal_done) begin
    #1;
    for (int j = 0; j < 31; j++)
      $fwrite(file, "prefix %0d %0d\n", j + 1, ctl.controller.prefix[j]);
    $fflush(file);
  end

endmodule
