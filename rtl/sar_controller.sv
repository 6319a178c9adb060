`timescale 1ns / 1ps

module sar_controller #(
  parameter int CAL_REPEATS = 7
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        cal,
  input  logic        comp_out,
  output logic [37:0] dp,
  output logic [37:0] dn,
  output logic        sample,
  output logic        comp_clk,
  output logic        cm_en,
  output logic        pd,
  output logic [9:0]  dout,
  output logic        valid,
  output logic        cal_done,
  output logic        cal_err
);

  localparam int CE_MEASUREMENTS = 4 * CAL_REPEATS;
  localparam int ELEMENT_MEASUREMENTS = 2 * CAL_REPEATS;
  localparam int SUM_WIDTH = $clog2(63 * CE_MEASUREMENTS + 1);

  // (x + K/2) / K as a multiply by the rounded-up reciprocal, exact for x < 4096 and K <= 7
  localparam int DIV_SHIFT = 16;
  localparam int RECIPROCAL = ((1 << DIV_SHIFT) + CAL_REPEATS - 1) / CAL_REPEATS;

  // mid-scale trial: T1..T16 included, binary excluded, BT and CE idle
  localparam logic [37:0] MID_DP = {2'b00, 5'b11111, 15'h7fff, 16'h0000};
  localparam logic [37:0] MID_DN = {2'b00, 5'b00000, 15'h0000, 16'hffff};

  typedef enum logic [1:0] {IDLE, SETTLE, CONVERT, CALIBRATE} phase_t;

  generate
    if (CAL_REPEATS < 1 || CAL_REPEATS > 7) begin : g_repeats_range
      $error("CAL_REPEATS must lie between 1 and 7");
    end
  endgenerate

  logic run_rst_n;
  logic en_meta, en_sync;
  logic cal_meta, cal_sync, cal_last, cal_request;

  phase_t         phase, phase_next;
  logic [3:0]     step, step_next;
  logic [4:0]     element, element_next;
  logic [4:0]     repeat_index, repeat_next;
  logic [4:0]     level, level_next;
  logic [4:0]     bits, bits_next;
  logic           bt, bt_next;
  logic           flipped, flipped_next;
  logic [SUM_WIDTH-1:0] sum, sum_next;
  logic           strobe, strobe_next;
  logic           sample_fall, sample_next, sample_rise;
  logic           result_ready, result_ready_next;
  logic           element_done, element_done_next;
  logic [4:0]     done_element, done_element_next;
  logic [37:0]    dp_next, dn_next;

  logic           decision, last_repeat;
  logic           swapped, swapped_next;
  logic [4:0]     trial;

  logic [9:0]     prefix [31];
  logic [9:0]     shadow_prefix [31];
  logic [9:0]     ce_weight;
  logic           err_pending;

  // enable and power-down
  // EN clears the synchroniser and the sequencer asynchronously, so a host that
  // stops CLK together with EN cannot leave a half-finished sequence to resume.
  assign run_rst_n = rst_n & en;
  assign pd = ~run_rst_n;

  always_ff @(posedge clk or negedge run_rst_n) begin
    if (!run_rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // calibration request
  // the synchroniser presets high, so CAL held high across a wake is not a rise
  always_ff @(posedge clk or negedge run_rst_n) begin
    if (!run_rst_n) begin
      cal_meta <= 1'b1;
      cal_sync <= 1'b1;
      cal_last <= 1'b1;
      cal_request <= 1'b0;
    end else begin
      cal_meta <= cal;
      cal_sync <= cal_meta;
      cal_last <= cal_sync;
      if (phase == CALIBRATE)
        cal_request <= 1'b0;
      else if (cal_sync && !cal_last)
        cal_request <= 1'b1;
    end
  end

  // array drive
  function automatic logic [75:0] conversion_drive(input logic [4:0] k, input logic [4:0] b);
    logic [37:0] c;
    c = '0;
    for (int i = 0; i < 31; i++)
      c[i] = (i < k);
    c[35:31] = b;
    return {2'b00, c[35:0], 2'b00, ~c[35:0]};
  endfunction

  function automatic logic [75:0] calibration_drive(input logic [4:0] target, input logic exchange,
                                                    input logic flip, input logic [4:0] b,
                                                    input logic half);
    logic [37:0] c, used, p, n;
    c = '0;
    used = '0;
    c[35:31] = flip ? b : 5'b00000;
    used[35:31] = 5'b11111;
    c[37] = (target == 5'd0) ? !flip : flip;
    used[37] = 1'b1;
    for (int i = 0; i < 31; i++)
      if (target == i + 1) begin
        c[i] = !flip;
        used[i] = 1'b1;
      end
    p = ~c ^ (used & {38{exchange}});
    n = ~p;
    p[36] = exchange & flip & half;
    n[36] = !exchange & flip & half;
    return {n, p};
  endfunction

  // sequencer
  // It steps on the falling edge, where each decision is taken and the array moves.
  // step numbers the cycle under way and moves on at that edge, so the rising-edge
  // flops below see the number of the cycle that they start.
  // odd measurements run with every line exchanged and the decision inverted
  assign swapped = repeat_index[0];
  assign swapped_next = repeat_next[0];

  always_comb begin
    phase_next = phase;
    step_next = step + 4'd1;
    element_next = element;
    repeat_next = repeat_index;
    level_next = level;
    bits_next = bits;
    bt_next = bt;
    flipped_next = flipped;
    sum_next = sum;
    strobe_next = 1'b0;
    sample_next = 1'b0;
    result_ready_next = 1'b0;
    element_done_next = 1'b0;
    done_element_next = done_element;

    decision = comp_out ^ (phase == CALIBRATE && swapped);
    last_repeat = (element == 5'd0) ? (repeat_index == 5'(CE_MEASUREMENTS - 1))
                                    : (repeat_index == 5'(ELEMENT_MEASUREMENTS - 1));
    trial = 5'b00000;

    if (!en_sync) begin
      phase_next = IDLE;
      step_next = 4'd0;
    end else begin
      case (phase)
        IDLE: begin
          phase_next = SETTLE;
          step_next = 4'd0;
        end

        SETTLE: begin
          step_next = 4'd0;
          if (!cal_done || cal_request) begin
            phase_next = CALIBRATE;
            element_next = 5'd0;
            repeat_next = 5'd0;
            flipped_next = 1'b0;
          end else begin
            phase_next = CONVERT;
            sample_next = 1'b1;
          end
        end

        CONVERT: begin
          if (step < 4'd5)
            sample_next = 1'b1;
          if (step >= 4'd5 && step < 4'd15)
            strobe_next = 1'b1;

          // thermometer search
          if (step == 4'd6) begin
            level_next = comp_out ? 5'd24 : 5'd8;
            bits_next = 5'b00000;
          end
          if (step >= 4'd7 && step <= 4'd9) begin
            trial = 5'd4 >> (step - 4'd7);
            level_next = comp_out ? level + trial : level - trial;
          end
          if (step == 4'd10) begin
            if (!comp_out)
              level_next = level - 5'd1;
            bits_next = 5'b10000;
          end

          // binary search
          if (step >= 4'd11) begin
            trial = 5'b10000 >> (step - 4'd11);
            if (!comp_out)
              bits_next = bits & ~trial;
            if (step != 4'd15)
              bits_next = bits_next | (trial >> 1);
          end

          if (step == 4'd15) begin
            result_ready_next = 1'b1;
            step_next = 4'd0;
            if (cal_request) begin
              phase_next = CALIBRATE;
              element_next = 5'd0;
              repeat_next = 5'd0;
              flipped_next = 1'b0;
            end else begin
              sample_next = 1'b1;
            end
          end
        end

        CALIBRATE: begin
          if (step == 4'd0 && repeat_index == 5'd0)
            sum_next = '0;

          // flip the element and CE against each other
          if (step == 4'd1) begin
            flipped_next = 1'b1;
            bits_next = 5'b10000;
            bt_next = 1'b0;
          end
          if (step >= 4'd1 && step < 4'd7)
            strobe_next = 1'b1;

          // binary search in half units
          if (step >= 4'd2 && step <= 4'd6) begin
            trial = 5'b10000 >> (step - 4'd2);
            if (decision)
              sum_next = sum + SUM_WIDTH'({trial, 1'b0});
            else
              bits_next = bits & ~trial;
            if (step != 4'd6)
              bits_next = bits_next | (trial >> 1);
            else
              bt_next = 1'b1;
          end

          if (step == 4'd7) begin
            if (decision)
              sum_next = sum + SUM_WIDTH'(1);
            step_next = 4'd0;
            flipped_next = 1'b0;
            if (last_repeat) begin
              element_done_next = 1'b1;
              done_element_next = element;
              repeat_next = 5'd0;
              if (element == 5'd31) begin
                phase_next = CONVERT;
                sample_next = 1'b1;
              end else begin
                element_next = element + 5'd1;
              end
            end else begin
              repeat_next = repeat_index + 5'd1;
            end
          end
        end
      endcase
    end
  end

  assign {dn_next, dp_next} =
      (phase_next == CALIBRATE) ? calibration_drive(element_next, swapped_next, flipped_next,
                                                    bits_next, bt_next) :
      (phase_next == CONVERT && step_next > 4'd6) ? conversion_drive(level_next, bits_next) :
      {MID_DN, MID_DP};

  always_ff @(negedge clk or negedge run_rst_n) begin
    if (!run_rst_n) begin
      phase <= IDLE;
      step <= 4'd0;
      element <= 5'd0;
      repeat_index <= 5'd0;
      level <= 5'd16;
      bits <= 5'd0;
      bt <= 1'b0;
      flipped <= 1'b0;
      sum <= '0;
      strobe <= 1'b0;
      sample_fall <= 1'b0;
      result_ready <= 1'b0;
      element_done <= 1'b0;
      done_element <= 5'd0;
      dp <= MID_DP;
      dn <= MID_DN;
    end else begin
      phase <= phase_next;
      step <= step_next;
      element <= element_next;
      repeat_index <= repeat_next;
      level <= level_next;
      bits <= bits_next;
      bt <= bt_next;
      flipped <= flipped_next;
      sum <= sum_next;
      strobe <= strobe_next;
      sample_fall <= sample_next;
      result_ready <= result_ready_next;
      element_done <= element_done_next;
      done_element <= done_element_next;
      dp <= dp_next;
      dn <= dn_next;
    end
  end

  // strobes and top-plate switches, rising edge
  // SAMPLE rises with CLK and falls half a cycle before the first strobe, so the
  // AND of a rising-edge and a falling-edge copy gives both edges without a glitch.
  always_ff @(posedge clk or negedge run_rst_n) begin
    if (!run_rst_n) begin
      sample_rise <= 1'b0;
      cm_en <= 1'b0;
      valid <= 1'b0;
    end else begin
      sample_rise <= sample_fall;
      cm_en <= (phase == CALIBRATE) && (step == 4'd0);
      valid <= result_ready && en_sync;
    end
  end

  assign sample = sample_rise & sample_fall;
  assign comp_clk = clk & strobe;

  // output code
  logic [9:0]  level_prefix;
  logic [10:0] code_sum;

  assign level_prefix = (level == 5'd0) ? 10'd0 : prefix[level - 5'd1];
  assign code_sum = {1'b0, level_prefix} + {6'd0, bits};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      dout <= 10'd0;
    else if (result_ready && en_sync)
      dout <= code_sum[10] ? 10'd1023 : code_sum[9:0];
  end

  // weight arithmetic for the element just measured
  // The sum is complete at the falling edge of the last decision and is used on the
  // next rising edge, so comp_out never reaches the divider and the adders.
  logic [SUM_WIDTH+1:0]  mean_input;
  logic [SUM_WIDTH+18:0] mean_product;
  logic [9:0]  mean_weight;
  logic [9:0]  ce_new, element_new;
  logic [6:0]  whole_new;
  logic [9:0]  prefix_before;
  logic [10:0] prefix_sum;
  logic [9:0]  prefix_new;
  logic        saturated;
  logic [4:0]  slot;

  assign mean_input = ((done_element == 5'd0) ? {1'b0, sum, 1'b0} : {sum, 2'b00})
                      + (SUM_WIDTH + 2)'(CAL_REPEATS / 2);
  assign mean_product = mean_input * (SUM_WIDTH + 19)'(RECIPROCAL);
  assign mean_weight = mean_product[DIV_SHIFT +: 10];

  // each search sits half a step low on average, so add a quarter unit (4/16)
  assign ce_new = mean_weight + 10'd4;
  assign element_new = ce_weight + mean_weight + 10'd4;
  assign whole_new = 7'((11'(element_new) + 11'd8) >> 4);

  assign slot = done_element - 5'd1;
  assign prefix_before = (done_element <= 5'd1) ? 10'd0 : shadow_prefix[done_element - 5'd2];
  assign prefix_sum = {1'b0, prefix_before} + {4'd0, whole_new};
  assign prefix_new = prefix_sum[10] ? 10'd1023 : prefix_sum[9:0];

  assign saturated = (sum == '0) ||
                     ((done_element == 5'd0) ? (sum == SUM_WIDTH'(63 * CE_MEASUREMENTS))
                                             : (sum == SUM_WIDTH'(63 * ELEMENT_MEASUREMENTS)));

  // prefix sums and calibration state
  // a calibration writes the shadow set, which is copied to the live set only
  // when T31 completes, so an interrupted run never leaves mixed weights
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int j = 0; j < 31; j++) begin
        prefix[j] <= '0;
        shadow_prefix[j] <= '0;
      end
      ce_weight <= '0;
      err_pending <= 1'b0;
      cal_done <= 1'b0;
      cal_err <= 1'b0;
    end else begin
      if (phase == CALIBRATE && element == 5'd0 && repeat_index == 5'd0 && step == 4'd0)
        err_pending <= 1'b0;

      if (element_done && en_sync) begin
        if (saturated)
          err_pending <= 1'b1;

        if (done_element == 5'd0)
          ce_weight <= ce_new;
        else
          shadow_prefix[slot] <= prefix_new;

        if (done_element == 5'd31) begin
          for (int j = 0; j < 30; j++)
            prefix[j] <= shadow_prefix[j];
          prefix[30] <= prefix_new;
          cal_done <= 1'b1;
          cal_err <= err_pending || saturated;
        end
      end
    end
  end

endmodule
