`timescale 1ns / 1ps

module tb_sar_controller;

  parameter int  CAL_REPEATS = 7;
  parameter real VREF = 1.2;
  // 1001 active units and about 4.5 % of top-plate parasitics, a 2.29 mV unit step
  parameter real TOTAL_UNITS = 1046.0;
  parameter real NOISE_MV = 0.6;
  parameter int  SEED = 11;

  localparam real PERIOD = 62.5;
  localparam real UNIT_VOLTS = 2.0 * VREF / TOTAL_UNITS;
  localparam int  CAL_CYCLES = 4 + 528 * CAL_REPEATS;
  localparam int  CAL_MEASUREMENTS = 66 * CAL_REPEATS;

  // cut a calibration 60 us in, or near its middle when CAL_REPEATS is small
  localparam real CUT_NS = (CAL_CYCLES * PERIOD * 0.45 < 60000.0) ? CAL_CYCLES * PERIOD * 0.45
                                                                   : 60000.0;

  logic        clk = 1'b0;
  logic        clock_on = 1'b1;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        cal = 1'b0;
  logic        comp_out = 1'b0;
  logic [37:0] dp, dn;
  logic        sample, comp_clk, cm_en, pd, valid, cal_done, cal_err;
  logic [9:0]  dout;

  sar_controller #(.CAL_REPEATS(CAL_REPEATS)) dut (
    .clk, .rst_n, .en, .cal, .comp_out, .dp, .dn, .sample, .comp_clk, .cm_en, .pd,
    .dout, .valid, .cal_done, .cal_err
  );

  always #(PERIOD / 2) if (clock_on) clk = !clk;

  // a second controller, fed the model's own decisions
  logic vectors_start = 1'b0;
  logic vectors_done;
  int   vector_failures, vector_sums, vector_weights, vector_flags, vector_codes;

  tb_model_vectors #(.CAL_REPEATS(CAL_REPEATS)) vectors (
    .start(vectors_start), .done(vectors_done), .failures(vector_failures),
    .compared_sums(vector_sums), .compared_weights(vector_weights), .compared_flags(vector_flags),
    .compared_codes(vector_codes)
  );

  int failures = 0;
  real cal_time_us = 0.0;

  task automatic report(input string name, input bit ok, input string reason);
    if (ok) begin
      $display("%s: pass", name);
    end else begin
      $display("%s: fail (%s)", name, reason);
      failures++;
    end
  endtask

  // behavioural array
  // element weights in units, index as in dp/dn: T1..T31, B1..B16, BT, CE
  real element_weight [38];
  real held_input = 0.0;
  logic [37:0] held_dp = '0, held_dn = '0;

  typedef enum {IDEAL, SPREAD, STEPPED} array_t;

  // SPREAD has a few elements between 30.6 and 31.4 units, STEPPED has four at 30
  task automatic set_array(input array_t kind, input real counterweight);
    for (int i = 0; i < 31; i++)
      element_weight[i] = 31.0;
    if (kind == SPREAD) begin
      element_weight[2] = 30.6;
      element_weight[6] = 31.4;
      element_weight[11] = 30.8;
      element_weight[19] = 31.2;
      element_weight[24] = 30.7;
      element_weight[28] = 31.3;
    end
    if (kind == STEPPED) begin
      element_weight[4] = 30.0;
      element_weight[12] = 30.0;
      element_weight[21] = 30.0;
      element_weight[29] = 30.0;
    end
    for (int i = 0; i < 5; i++)
      element_weight[31 + i] = real'(1 << i);
    element_weight[36] = 1.0;
    element_weight[37] = counterweight;
  endtask

  function automatic real true_prefix(input int k);
    real total = 0.0;
    for (int i = 0; i < k; i++)
      total += element_weight[i];
    return total;
  endfunction

  function automatic real top_plate_difference();
    real v = held_input;
    for (int e = 0; e < 38; e++)
      v += element_weight[e] * VREF / TOTAL_UNITS *
           real'((int'(dp[e]) - int'(held_dp[e])) - (int'(dn[e]) - int'(held_dn[e])));
    return v;
  endfunction

  // input, as a position on the array's own scale in units
  real input_start = 0.0, input_slope = 0.0, input_time = 0.0;

  function automatic real input_position(input realtime t);
    return input_start + input_slope * (t - input_time);
  endfunction

  task automatic set_input(input real start_units, input real units_per_us);
    input_start = start_units;
    input_slope = units_per_us / 1000.0;
    input_time = $realtime;
  endtask

  real sampled_position = 0.0;
  realtime sample_fall_time = 0.0;

  always @(negedge sample) begin
    sampled_position = input_position($realtime);
    held_input = (sampled_position - true_prefix(16)) * UNIT_VOLTS;
    held_dp = dp;
    held_dn = dn;
    sample_fall_time = $realtime;
  end

  always @(negedge cm_en) begin
    held_input = 0.0;
    held_dp = dp;
    held_dn = dn;
  end

  // comparator, resolved 10 ns after the strobe
  real offset_mv = 0.0;
  int noise_seed = SEED;

  always @(posedge comp_clk) begin
    real noise_mv;
    noise_mv = NOISE_MV * real'($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
    comp_out <= #10 (top_plate_difference() + (offset_mv + noise_mv) * 1.0e-3 > 0.0);
  end

  // weights as written by the controller, in units
  real raw_ce = 0.0;
  real raw_shadow [31];
  real raw_live [31];
  int commits = 0;

  always @(posedge clk) begin
    if (dut.element_done && dut.en_sync) begin
      if (dut.done_element == 0)
        raw_ce = real'(dut.ce_new) / 16.0;
      else
        raw_shadow[dut.done_element - 1] = real'(dut.element_new) / 16.0;
      if (dut.done_element == 31) begin
        for (int j = 0; j < 31; j++)
          raw_live[j] = raw_shadow[j];
        commits++;
      end
    end
  end

  int cm_pulses = 0;
  int clock_toggles = 0;
  realtime en_rise = 0.0;
  realtime cal_done_rise = 0.0;

  always @(posedge cm_en) cm_pulses++;
  always @(clk) clock_toggles++;
  always @(posedge en) en_rise = $realtime;
  always @(posedge cal_done) cal_done_rise = $realtime;

  task automatic monitor_fail(input string reason);
    $display("monitor: fail (%s at %.4f us)", reason, $realtime / 1000.0);
    failures++;
  endtask

  // strobe timing and drive pattern at every comparison
  int conversion_strobes = 0, measurement_strobes = 0;
  bit measuring = 1'b0;
  realtime sample_rise_time = 0.0, strobe_rise = 0.0;

  always @(posedge sample) sample_rise_time = $realtime;

  always @(negedge sample) begin
    if (en && $realtime - sample_rise_time != 5.5 * PERIOD)
      monitor_fail("SAMPLE not 5.5 cycles wide");
    conversion_strobes = 0;
    measuring = 1'b0;
  end

  always @(posedge cm_en) begin
    if (measuring && measurement_strobes != 6)
      monitor_fail($sformatf("%0d strobes in a calibration measurement", measurement_strobes));
    measurement_strobes = 0;
    measuring = 1'b1;
  end

  always @(negedge en) measuring = 1'b0;

  always @(posedge comp_clk) begin
    strobe_rise = $realtime;
    conversion_strobes++;
    measurement_strobes++;
    if (sample || cm_en)
      monitor_fail("strobe with the top plates connected");
    if (!measuring && conversion_strobes == 1 && $realtime - sample_fall_time != 0.5 * PERIOD)
      monitor_fail("first strobe not half a cycle after SAMPLE falls");
    if ((dp[35:0] ~^ dn[35:0]) != '0)
      monitor_fail("an element driven alike on both sides");
    if (!measuring && (dp[37:36] != 2'b00 || dn[37:36] != 2'b00))
      monitor_fail("BT or CE driven during a conversion");
  end

  always @(negedge comp_clk)
    if (en && $realtime - strobe_rise != 0.5 * PERIOD)
      monitor_fail("COMP_CLK pulse not half a cycle wide");

  // every code against the ideal quantiser of the array in use
  bit code_check = 1'b0;
  int valid_count = 0;
  int code_errors = 0;
  int worst_error = 0;
  realtime valid_rise = 0.0;

  function automatic int ideal_code(input real position);
    int top = $rtoi(true_prefix(31)) + 31;
    if (position < 0.0)
      return 0;
    if (position >= real'(top))
      return top;
    return $rtoi(position);
  endfunction

  always @(posedge valid) begin
    int expected, error;
    valid_rise = $realtime;
    valid_count++;
    if (conversion_strobes != 10)
      monitor_fail($sformatf("VALID after %0d strobes", conversion_strobes));
    if ($realtime - sample_fall_time != 10.5 * PERIOD)
      monitor_fail("VALID not 10.5 cycles after the last SAMPLE fall");
    #0.1;
    if (!en)
      monitor_fail("VALID with EN low");
    if (code_check) begin
      expected = ideal_code(sampled_position);
      error = int'(dout) - expected;
      if (error < 0)
        error = -error;
      if (error > worst_error)
        worst_error = error;
      if (error > 1) begin
        code_errors++;
        monitor_fail($sformatf("code %0d, ideal %0d for %.3f units", dout, expected,
                               sampled_position));
      end
    end
  end

  always @(negedge valid)
    if (en && $realtime - valid_rise != PERIOD)
      monitor_fail("VALID not one cycle wide");

  // helpers
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  task automatic reset_controller();
    code_check = 1'b0;
    clock_on = 1'b1;
    en = 1'b0;
    cal = 1'b0;
    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    cycles(2);
  endtask

  // wait for CAL_DONE, counting rising edges and CM_EN pulses on the way
  task automatic count_to_cal_done(output int edges, output int pulses);
    pulses = cm_pulses;
    edges = 0;
    while (!cal_done && edges < CAL_CYCLES + 100) begin
      @(posedge clk);
      #0.5;
      edges++;
    end
    pulses = cm_pulses - pulses;
  endtask

  // raise EN 1 ns after a rising edge and wait for CAL_DONE
  task automatic enable_and_calibrate(output int edges, output int pulses);
    @(posedge clk);
    #1;
    en = 1'b1;
    count_to_cal_done(edges, pulses);
  endtask

  // rising edges from EN to the first VALID
  task automatic edges_to_valid(output int edges);
    edges = 0;
    while (!valid && edges < 200) begin
      @(posedge clk);
      #0.5;
      edges++;
    end
  endtask

  function automatic int live_whole(input int j);
    return int'(dut.prefix[j]) - (j == 0 ? 0 : int'(dut.prefix[j - 1]));
  endfunction

  // raw weights against the array, and the whole weights against the raw ones
  real weight_mean, weight_worst;
  int whole_off;

  task automatic compare_weights();
    real error;
    weight_mean = 0.0;
    weight_worst = 0.0;
    whole_off = 0;
    for (int j = 0; j < 31; j++) begin
      error = raw_live[j] - element_weight[j];
      weight_mean += error / 31.0;
      if (error < 0.0)
        error = -error;
      if (error > weight_worst)
        weight_worst = error;
      if (live_whole(j) != $rtoi(raw_live[j] + 0.5))
        whole_off++;
    end
  endtask

  // repeated calibrations from reset, each with its own noise
  // One calibration at K = 4 moves the mean weight by about 0.07 unit rms, mostly
  // through the shared CE reading, so the 1/16 bound is applied to the mean over many runs.
  real grand_mean, run_worst, element_worst;
  int runs_bad, whole_bad, not_31;

  task automatic calibration_runs(input int runs, input array_t kind, input real counterweight);
    int edges, pulses;
    grand_mean = 0.0;
    run_worst = 0.0;
    element_worst = 0.0;
    runs_bad = 0;
    whole_bad = 0;
    not_31 = 0;
    for (int r = 0; r < runs; r++) begin
      set_array(kind, counterweight);
      reset_controller();
      enable_and_calibrate(edges, pulses);
      if (r == 0)
        cal_time_us = (cal_done_rise - en_rise) / 1000.0;
      if (!cal_done || cal_err || edges != CAL_CYCLES || pulses != CAL_MEASUREMENTS)
        runs_bad++;
      compare_weights();
      grand_mean += weight_mean / real'(runs);
      if (weight_mean > run_worst)
        run_worst = weight_mean;
      if (-weight_mean > run_worst)
        run_worst = -weight_mean;
      if (weight_worst > element_worst)
        element_worst = weight_worst;
      whole_bad += whole_off;
      for (int j = 0; j < 31; j++)
        if (live_whole(j) != 31)
          not_31++;
    end
  endtask

  initial begin
    int edges, pulses, baseline, top, done_count;
    bit ok, exact;
    real wake;
    logic [9:0] saved_prefix [31];

    set_input(496.3, 0.0);

    // case 1: ideal array, noisy comparator
    calibration_runs(24, IDEAL, 8.0);
    report("case 1 ideal array", runs_bad == 0 && not_31 == 0 && element_worst <= 0.5 &&
           grand_mean <= 1.0 / 16.0 && grand_mean >= -1.0 / 16.0,
           $sformatf("%0d runs bad, %0d whole weights not 31, mean raw error %.4f", runs_bad,
                     not_31, grand_mean));
    $display("  24 runs: mean raw error %+.4f unit, worst run mean %.4f, worst weight %.4f",
             grand_mean, run_worst, element_worst);

    // case 2: comparator offset of +8 mV and -8 mV on a spread array
    for (int sign = 1; sign >= -1; sign -= 2) begin
      offset_mv = 8.0 * sign;
      calibration_runs(32, SPREAD, 8.2);
      report($sformatf("case 2 offset %+0.0f mV", offset_mv),
             runs_bad == 0 && whole_bad == 0 && grand_mean <= 1.0 / 16.0 &&
             grand_mean >= -1.0 / 16.0,
             $sformatf("%0d runs with CAL_ERR or wrong timing, mean raw error %.4f", runs_bad,
                       grand_mean));
      $display("  32 runs: mean raw error %+.4f unit, worst run mean %.4f, worst weight %.4f",
               grand_mean, run_worst, element_worst);
    end
    offset_mv = 0.0;

    // case 5: slow ramp over the whole range
    set_array(STEPPED, 8.2);
    reset_controller();
    enable_and_calibrate(edges, pulses);
    exact = 1'b1;
    for (int j = 0; j < 31; j++)
      if (live_whole(j) != $rtoi(element_weight[j]))
        exact = 1'b0;
    top = $rtoi(true_prefix(31)) + 31;
    baseline = valid_count;
    code_errors = 0;
    worst_error = 0;
    code_check = 1'b1;
    set_input(-3.0, 0.25);
    cycles(16 * (4 * (top + 6)));
    code_check = 1'b0;
    report("case 5 ramp", exact && code_errors == 0 && valid_count - baseline > 4 * top,
           $sformatf("whole weights %s, %0d of %0d codes beyond 1 code",
                     exact ? "exact" : "wrong", code_errors, valid_count - baseline));
    $display("  %0d conversions over codes 0..%0d, worst error %0d code", valid_count - baseline,
             top, worst_error);

    // the mode cases run on the stepped array with a slow input
    set_input(20.0, 1.0);

    // case 3a: EN low 60 us into a first calibration
    reset_controller();
    @(posedge clk);
    #1;
    en = 1'b1;
    #(CUT_NS);
    en = 1'b0;
    baseline = commits;
    cycles(32);
    ok = !cal_done && commits == baseline;
    enable_and_calibrate(edges, pulses);
    compare_weights();
    report("case 3a EN low during calibration",
           ok && cal_done && edges == CAL_CYCLES && pulses == CAL_MEASUREMENTS &&
           commits == baseline + 1 && weight_worst <= 0.5 && whole_off == 0,
           $sformatf("CAL_DONE %0d edges after EN, %0d measurements, worst weight %.4f", edges,
                     pulses, weight_worst));
    code_check = 1'b1;
    cycles(64);

    // case 3b: EN low in the first cycle of a conversion
    @(posedge sample);
    #5;
    en = 1'b0;
    baseline = valid_count;
    cycles(32);
    ok = (valid_count == baseline);
    @(posedge clk);
    #1;
    en = 1'b1;
    edges_to_valid(edges);
    report("case 3b EN low in conversion cycle 0", ok && edges == 20,
           $sformatf("VALID while low %0d, first VALID %0d edges after EN",
                     valid_count - baseline, edges));
    cycles(40);

    // case 3c: EN low for 3 cycles in the middle of a conversion
    @(posedge sample);
    cycles(8);
    en = 1'b0;
    baseline = valid_count;
    cycles(3);
    ok = (valid_count == baseline);
    en = 1'b1;
    edges_to_valid(edges);
    report("case 3c EN low for 3 cycles mid-conversion", ok && edges == 20,
           $sformatf("VALID while low %0d, first VALID %0d edges after EN",
                     valid_count - baseline, edges));
    cycles(40);

    // case 3d: recalibration cut short by EN low keeps the old weights
    done_count = commits;
    for (int j = 0; j < 31; j++)
      saved_prefix[j] = dut.prefix[j];
    code_check = 1'b0;
    set_array(IDEAL, 8.2);
    baseline = cm_pulses;
    cal = 1'b1;
    cycles(4);
    cal = 1'b0;
    ok = 1'b1;
    repeat (CAL_CYCLES * 2 / 5) begin
      cycles(1);
      for (int j = 0; j < 31; j++)
        if (dut.prefix[j] != saved_prefix[j])
          ok = 1'b0;
    end
    pulses = cm_pulses - baseline;
    en = 1'b0;
    cycles(8);
    for (int j = 0; j < 31; j++)
      if (dut.prefix[j] != saved_prefix[j])
        ok = 1'b0;
    report("case 3d CAL then EN low", ok && cal_done && pulses > 10 && commits == done_count,
           $sformatf("live weights %s, CAL_DONE %b, %0d measurements before EN low",
                     ok ? "kept" : "changed", cal_done, pulses));
    set_array(STEPPED, 8.2);
    @(posedge clk);
    #1;
    en = 1'b1;
    code_check = 1'b1;
    cycles(100);

    // case 3e: a completed recalibration replaces the weights only at its end
    set_array(IDEAL, 8.2);
    code_check = 1'b0;
    baseline = valid_count;
    cal = 1'b1;
    cycles(4);
    cal = 1'b0;
    ok = 1'b1;
    edges = 0;
    while (commits == done_count && edges < CAL_CYCLES + 100) begin
      cycles(1);
      edges++;
      if (commits == done_count)
        for (int j = 0; j < 31; j++)
          if (dut.prefix[j] != saved_prefix[j])
            ok = 1'b0;
    end
    exact = 1'b1;
    for (int j = 0; j < 31; j++)
      if (dut.prefix[j] != 10'(31 * (j + 1)))
        exact = 1'b0;
    report("case 3e recalibration completes", ok && exact && commits == done_count + 1 &&
           valid_count - baseline <= 1 && cal_done,
           $sformatf("old weights held %b, new weights exact %b, %0d VALID during it", ok, exact,
                     valid_count - baseline));
    code_check = 1'b1;
    cycles(100);

    // case 4a: EN and CLK stopped together in the middle of a calibration
    code_check = 1'b0;
    set_array(STEPPED, 8.2);
    reset_controller();
    @(posedge clk);
    #1;
    en = 1'b1;
    #(CUT_NS);
    @(negedge clk);
    #1;
    clock_on = 1'b0;
    en = 1'b0;
    #20000;
    baseline = commits;
    en = 1'b1;
    clock_on = 1'b1;
    count_to_cal_done(edges, pulses);
    compare_weights();
    report("case 4a EN and CLK stopped during calibration",
           cal_done && edges == CAL_CYCLES && pulses == CAL_MEASUREMENTS &&
           commits == baseline + 1 && weight_worst <= 0.5 && whole_off == 0,
           $sformatf("CAL_DONE %0d edges after restart, %0d measurements, worst weight %.4f",
                     edges, pulses, weight_worst));

    // case 4b: EN and CLK stopped together in the middle of a conversion
    code_check = 1'b1;
    cycles(50);
    @(posedge sample);
    cycles(8);
    #10;
    clock_on = 1'b0;
    en = 1'b0;
    baseline = valid_count;
    #1;
    ok = pd && !valid && !sample && !comp_clk;
    #10000;
    en = 1'b1;
    #5;
    clock_on = 1'b1;
    edges_to_valid(edges);
    report("case 4b EN and CLK stopped during conversion",
           ok && valid_count == baseline + 1 && edges == 20,
           $sformatf("outputs idle %b, first VALID %0d edges after restart", ok, edges));
    cycles(40);

    // case 6: wake after sleep with the clock stopped
    @(negedge clk);
    #1;
    clock_on = 1'b0;
    en = 1'b0;
    #5000;
    clock_on = 1'b1;
    @(posedge clk);
    #1;
    en = 1'b1;
    baseline = valid_count;
    edges_to_valid(edges);
    wake = (valid_rise - en_rise) / PERIOD;
    report("case 6 wake", edges == 20 && wake <= 21.0 && valid_count == baseline + 1,
           $sformatf("first VALID on edge %0d, %.2f cycles after EN", edges, wake));
    $display("  first VALID on rising edge %0d after EN, %.3f cycles (%.3f us)", edges, wake,
             wake * PERIOD / 1000.0);
    cycles(40);

    // case 7: PD on EN low with no clock edge
    @(negedge clk);
    #1;
    clock_on = 1'b0;
    baseline = clock_toggles;
    #5;
    ok = !pd;
    en = 1'b0;
    #0.01;
    ok = ok && pd && !sample && !comp_clk && !cm_en && !valid;
    report("case 7 PD on EN low without a clock", ok && clock_toggles == baseline,
           $sformatf("pd %b, clock edges %0d", pd, clock_toggles - baseline));

    // case 8: sums, weights, CAL_ERR and codes against the model for the same decisions
    vectors_start = 1'b1;
    wait (vectors_done === 1'b1);
    failures += vector_failures;
    if (vector_failures == 0)
      $display("case 8 model vectors: pass");
    else
      $display("case 8 model vectors: fail (%0d mismatches)", vector_failures);
    $display("  %0d sums, %0d weights, %0d flags and %0d codes compared", vector_sums,
             vector_weights, vector_flags, vector_codes);

    $display("failures = %0d", failures);
    $display("cal_time_us = %.2f", cal_time_us);
    $finish;
  end

  initial begin
    #50ms;
    $display("watchdog: fail (bench did not complete)");
    $display("failures = %0d", failures + 1);
    $display("cal_time_us = %.2f", cal_time_us);
    $finish;
  end

endmodule
