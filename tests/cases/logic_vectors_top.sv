`timescale 1ns / 1ps

// tb_model_vectors alone, for tests/test_logic_vectors.py
module logic_vectors_top;
  logic start = 1'b0, done;
  int failures, sums, weights, flags, codes;

  tb_model_vectors vectors (
    .start, .done, .failures, .compared_sums(sums), .compared_weights(weights),
    .compared_flags(flags), .compared_codes(codes)
  );

  initial begin
    #10 start = 1'b1;
    wait (done === 1'b1);
    $display("mismatches = %0d", failures);
    $display("compared = %0d %0d %0d %0d", sums, weights, flags, codes);
    $finish;
  end
endmodule
