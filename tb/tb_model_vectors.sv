`timescale 1ns / 1ps

// the model's decisions and results, from python3 -m rhinocal.logic_vectors
module tb_model_vectors #(
  parameter int CAL_REPEATS = 7
) (
  input  logic start,
  output logic done,
  output int   failures,
  output int   compared_sums,
  output int   compared_weights,
  output int   compared_flags,
  output int   compared_codes
);

  localparam real PERIOD = 62.5;
  localparam int  CAL_CYCLES = 4 + 528 * CAL_REPEATS;
  localparam int  MEASUREMENTS = 66 * CAL_REPEATS;

  logic        clk = 1'b0;
  logic        clock_on = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        comp_out = 1'b0;
  logic [37:0] dp, dn;
  logic        sample, comp_clk, cm_en, pd, valid, cal_done, cal_err;
  logic [9:0]  dout;

  sar_controller #(.CAL_REPEATS(CAL_REPEATS)) dut (
    .clk, .rst_n, .en, .cal(1'b0), .comp_out, .dp, .dn, .sample, .comp_clk, .cm_en, .pd,
    .dout, .valid, .cal_done, .cal_err
  );

  always #(PERIOD / 2) if (clock_on) clk = !clk;

  // vectors of the case under way
  string case_name = "";
  int    conversions = 0;
  bit    decision [$];
  int    sum_expected [32];
  int    mean_expected [32];
  int    weight_expected [32];
  int    prefix_expected [31];
  int    error_expected = 0;
  int    code_expected [$];

  typedef enum {SUMS, WEIGHTS, FLAGS, CODES} tally_t;

  int case_failures = 0;

  initial begin
    done = 1'b0;
    failures = 0;
    compared_sums = 0;
    compared_weights = 0;
    compared_flags = 0;
    compared_codes = 0;
  end

  task automatic fault(input string message);
    $display("vectors %s: %s", case_name, message);
    failures++;
    case_failures++;
  endtask

  task automatic check(input tally_t kind, input string what, input int index,
                       input logic [31:0] found, input int wanted);
    case (kind)
      SUMS: compared_sums++;
      WEIGHTS: compared_weights++;
      FLAGS: compared_flags++;
      CODES: compared_codes++;
    endcase
    if (found !== wanted)
      fault($sformatf("%s %0d is %0d, model %0d", what, index, found, wanted));
  endtask

  // comparator, one decision of the vectors at every strobe
  bit running = 1'b0;
  int strobes = 0;

  always @(posedge comp_clk) if (running) begin
    if (strobes < decision.size())
      comp_out <= #10 decision[strobes];
    else if (strobes == decision.size())
      fault($sformatf("strobe %0d has no decision in the vectors", strobes));
    strobes++;
  end

  // every finished measurement: its sum and mean, the weight, the stored value
  int measured = 0;

  always @(posedge clk) if (running && dut.element_done && dut.en_sync) begin
    int target;
    if ($isunknown(dut.done_element) || dut.done_element != measured) begin
      fault($sformatf("element %0d finished in place of %0d", dut.done_element, measured));
    end else begin
      target = dut.done_element;
      check(SUMS, "sum of target", target, dut.sum, sum_expected[target]);
      check(WEIGHTS, "mean of target", target, dut.mean_weight, mean_expected[target]);
      check(WEIGHTS, "weight in 1/16 of target", target, (target == 0) ? dut.ce_new : dut.element_new,
            weight_expected[target]);
      #1;
      if (target == 0)
        check(WEIGHTS, "stored CE weight", 0, dut.ce_weight, weight_expected[0]);
      else
        check(WEIGHTS, "shadow P", target, dut.shadow_prefix[target - 1], prefix_expected[target - 1]);

      // T31 commits the prefix sums and ends the calibration
      if (target == 31) begin
        for (int j = 0; j < 31; j++)
          check(WEIGHTS, "P", j + 1, dut.prefix[j], prefix_expected[j]);
        check(FLAGS, "CAL_ERR", 0, cal_err, error_expected);
        check(FLAGS, "CAL_DONE", 0, cal_done, 1);
        if (strobes != 6 * MEASUREMENTS)
          fault($sformatf("%0d strobes in the calibration, not %0d", strobes, 6 * MEASUREMENTS));
      end
    end
    measured++;
  end

  // every code in order
  int codes = 0;

  always @(posedge clk) if (running) begin
    #1;
    if (valid) begin
      if (codes < code_expected.size())
        check(CODES, "code", codes, dout, code_expected[codes]);
      else
        fault($sformatf("VALID beyond the %0d codes of the vectors", code_expected.size()));
      codes++;
    end
  end

  task automatic run_case();
    int edges;
    int tally [4];
    tally = '{compared_sums, compared_weights, compared_flags, compared_codes};
    case_failures = 0;

    clock_on = 1'b1;
    en = 1'b0;
    comp_out = 1'b0;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    strobes = 0;
    measured = 0;
    codes = 0;
    running = 1'b1;
    en = 1'b1;

    // EN falls 2 ns after the last code, before the next conversion strobes
    edges = 0;
    while (codes < conversions && edges < CAL_CYCLES + 16 * conversions + 64) begin
      @(posedge clk);
      #2;
      edges++;
    end
    en = 1'b0;
    running = 1'b0;
    repeat (2) @(posedge clk);
    clock_on = 1'b0;

    if (measured != 32)
      fault($sformatf("%0d of 32 measurements finished", measured));
    if (codes != conversions)
      fault($sformatf("%0d of %0d codes", codes, conversions));
    if (strobes != decision.size())
      fault($sformatf("%0d strobes for %0d decisions", strobes, decision.size()));
    $display("model vectors, %s: %s (%0d sums, %0d weights, %0d flags, %0d codes)", case_name,
             (case_failures == 0) ? "pass" : "fail", compared_sums - tally[0],
             compared_weights - tally[1], compared_flags - tally[2], compared_codes - tally[3]);
  endtask

  // reading
  // Each record is scanned and printed again, and must come back exactly as read,
  // so a garbled field is never taken as a number.
  function automatic bit decisions_only(input string text, input int width);
    if (text.len() != width)
      return 1'b0;
    for (int i = 0; i < width; i++)
      if (text[i] != "0" && text[i] != "1")
        return 1'b0;
    return 1'b1;
  endfunction

  initial begin
    string path, line, tag, name, bits;
    int fd, number, first, second, third, fourth;
    int target, index, weights, prefixes, errors, cases_run, cases_announced;
    bit in_case, stop, parsed;

    wait (start === 1'b1);
    in_case = 1'b0;
    stop = 1'b0;
    number = 0;
    cases_run = 0;
    cases_announced = -1;

    if (!$value$plusargs("vectors=%s", path)) begin
      fault("no vector file given (+vectors=)");
      stop = 1'b1;
      fd = 0;
    end else begin
      fd = $fopen(path, "r");
      if (fd == 0) begin
        fault({"cannot open ", path});
        stop = 1'b1;
      end
    end

    while (!stop && $fgets(line, fd)) begin
      number++;
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);
      if ($sscanf(line, "%s", tag) != 1 || tag.substr(0, 0) == "#")
        continue;
      parsed = 1'b0;

      if (cases_announced >= 0) begin
        parsed = 1'b0;
      end else if (tag == "case" && !in_case) begin
        parsed = $sscanf(line, "case %s %d %d %d", name, first, second, third) == 4 &&
                 line == $sformatf("case %s %0d %0d %0d", name, first, second, third) &&
                 second == CAL_REPEATS && third >= 0;
        if (parsed) begin
          case_name = name;
          conversions = third;
          decision.delete();
          code_expected.delete();
          in_case = 1'b1;
          target = 0;
          index = 0;
          weights = 0;
          prefixes = 0;
          errors = 0;
        end
      end else if (tag == "measure" && in_case && code_expected.size() == 0) begin
        parsed = $sscanf(line, "measure %d %d %s", first, second, bits) == 3 &&
                 line == $sformatf("measure %0d %0d %s", first, second, bits) &&
                 first == target && second == index && target < 32 && decisions_only(bits, 6);
        if (parsed) begin
          for (int i = 0; i < 6; i++)
            decision.push_back(bits[i] == "1");
          index++;
          if (index == ((target == 0) ? 4 : 2) * CAL_REPEATS) begin
            target++;
            index = 0;
          end
        end
      end else if (tag == "weight" && in_case) begin
        parsed = $sscanf(line, "weight %d %d %d %d", first, second, third, fourth) == 4 &&
                 line == $sformatf("weight %0d %0d %0d %0d", first, second, third, fourth) &&
                 first == weights && weights < 32;
        if (parsed) begin
          sum_expected[weights] = second;
          mean_expected[weights] = third;
          weight_expected[weights] = fourth;
          weights++;
        end
      end else if (tag == "prefix" && in_case) begin
        parsed = $sscanf(line, "prefix %d %d", first, second) == 2 &&
                 line == $sformatf("prefix %0d %0d", first, second) &&
                 first == prefixes + 1 && prefixes < 31;
        if (parsed) begin
          prefix_expected[prefixes] = second;
          prefixes++;
        end
      end else if (tag == "cal_err" && in_case) begin
        parsed = $sscanf(line, "cal_err %d", first) == 1 && line == $sformatf("cal_err %0d", first) &&
                 (first == 0 || first == 1) && errors == 0;
        if (parsed) begin
          error_expected = first;
          errors++;
        end
      end else if (tag == "convert" && in_case) begin
        parsed = $sscanf(line, "convert %d %s %d", first, bits, second) == 3 &&
                 line == $sformatf("convert %0d %s %0d", first, bits, second) &&
                 first == code_expected.size() && decisions_only(bits, 10);
        if (parsed) begin
          for (int i = 0; i < 10; i++)
            decision.push_back(bits[i] == "1");
          code_expected.push_back(second);
        end
      end else if (tag == "end" && in_case) begin
        parsed = line == {"end ", case_name};
        if (parsed && (target != 32 || weights != 32 || prefixes != 31 || errors != 1 ||
                       code_expected.size() != conversions || decision.size() != 6 * MEASUREMENTS +
                       10 * conversions)) begin
          fault($sformatf("incomplete case at line %0d of %s", number, path));
          stop = 1'b1;
        end else if (parsed) begin
          run_case();
          cases_run++;
          in_case = 1'b0;
        end
      end else if (tag == "cases" && !in_case) begin
        parsed = $sscanf(line, "cases %d", first) == 1 && line == $sformatf("cases %0d", first);
        if (parsed)
          cases_announced = first;
      end

      if (!parsed && !stop) begin
        fault($sformatf("line %0d of %s not understood: %s", number, path, line));
        stop = 1'b1;
      end
    end
    if (fd != 0)
      $fclose(fd);

    case_name = "file";
    if (fd != 0 && !stop && cases_announced < 0)
      fault({path, " ends before its cases record"});
    else if (fd != 0 && !stop && (cases_run != cases_announced || cases_run == 0))
      fault($sformatf("%0d cases run, %0d announced", cases_run, cases_announced));
    done = 1'b1;
  end

endmodule
