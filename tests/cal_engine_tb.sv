`timescale 1ps / 1fs

module cal_engine_tb;

  localparam real VDD = 0.7;
  localparam real LSB = VDD / 350.0;
  localparam int CYCLE_LIMIT = 1000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [3:0] votes;
  logic comparator = 1'b0;
  logic [5:0] dac_code, trial_code, null_code, pu_code, pd_code;
  logic select_null, select_up, select_down, busy, done;
  logic [3:0] fail;
  logic select_slicers, trim_load;
  logic [7:0][3:0][4:0] trim_trial, trim_result;

  real offset, zq_ohm, up_unit, down_unit;
  real offset_mv, up_crossing, down_crossing, case_zq_ohm;
  int vote_setting, expect_null, expect_pu, expect_pd;
  string stuck, case_stuck;
  int expect_fail;
  int checks = 0;
  int failures = 0;
  logic [5:0] previous_null, previous_pu, previous_pd;

  cal_engine dut (
    .clk, .rst_n, .start, .votes, .comparator,
    .dac_code, .trial_code, .select_null, .select_up, .select_down,
    .null_code, .pu_code, .pd_code, .busy, .done, .fail,
    .null_slicers(1'b0), .select_slicers, .word_valid(1'b0), .words('0),
    .trim_trial, .trim_result, .trim_load
  );

  always #500 clk = ~clk;

  function automatic real dac_volts(logic [5:0] code);
    return VDD / 2.0 + (real'(code) - 31.0) * LSB;
  endfunction

  function automatic real input_volts();
    real up, down;
    if (select_null)
      return VDD / 2.0;
    if (select_up) begin
      up = real'(trial_code) * up_unit;
      return VDD * zq_ohm * up / (zq_ohm * up + 1.0);
    end
    if (select_down) begin
      up = real'(pu_code) * up_unit;
      down = real'(trial_code) * down_unit;
      return (up + down > 0.0) ? VDD * up / (up + down) : 0.0;
    end
    return 0.0;
  endfunction

  // comparator clocked on the falling edge, as in the transistor bench
  always @(negedge clk) begin
    logic decision;
    if (stuck == "high")
      decision = 1'b1;
    else if (stuck == "low")
      decision = 1'b0;
    else
      decision = (input_volts() - dac_volts(dac_code) + offset) > 0.0;
    comparator <= #150 decision;
  end

  task automatic check(input string what, input int got, input int expected);
    checks++;
    if (got !== expected) begin
      failures++;
      $display("check failed: %s is %0d, expected %0d", what, got, expected);
    end
  endtask

  task automatic calibrate();
    int cycles;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    @(negedge clk);
    check("busy after start", busy, 1);
    cycles = 0;
    while (!done && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    check("calibration finished within the cycle limit", done, 1);
    check("busy after done", busy, 0);
    $display("calibration took %0d cycles: null %0d pu %0d pd %0d fail %b",
             cycles, null_code, pu_code, pd_code, fail);
  endtask

  initial begin
    if (!$value$plusargs("offset_mv=%f", offset_mv)
        || !$value$plusargs("zq_ohm=%f", case_zq_ohm)
        || !$value$plusargs("up_crossing=%f", up_crossing)
        || !$value$plusargs("down_crossing=%f", down_crossing)
        || !$value$plusargs("votes=%d", vote_setting)
        || !$value$plusargs("stuck=%s", case_stuck)
        || !$value$plusargs("null_code=%d", expect_null)
        || !$value$plusargs("pu_code=%d", expect_pu)
        || !$value$plusargs("pd_code=%d", expect_pd)
        || !$value$plusargs("fail=%b", expect_fail)) begin
      $display("case arguments missing");
      $finish;
    end
    offset = offset_mv * 1e-3;
    up_unit = 1.0 / (60.0 * up_crossing);
    down_unit = 1.0 / (60.0 * down_crossing);
    votes = 4'(vote_setting);

    // reset
    zq_ohm = 60.0;
    stuck = "none";
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);

    // previous calibration against a good zq and comparator
    calibrate();
    previous_null = null_code;
    previous_pu = pu_code;
    previous_pd = pd_code;

    // the case itself
    zq_ohm = case_zq_ohm;
    stuck = case_stuck;
    calibrate();
    check("null_code", null_code, expect_null);
    check("pu_code", pu_code, expect_pu);
    check("pd_code", pd_code, expect_pd);
    check("fail", fail, expect_fail);
    if (fail[0]) check("null_code restored", null_code, previous_null);
    if (fail[1]) check("pu_code restored", pu_code, previous_pu);
    if (fail[2]) check("pd_code restored", pd_code, previous_pd);
    check("dac at the null code when done", dac_code, null_code);
    check("selects released", {select_null, select_up, select_down}, 0);

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
