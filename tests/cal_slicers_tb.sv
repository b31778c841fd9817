`timescale 1ps / 1fs

module cal_slicers_tb;

  localparam int DQS = 2;
  localparam real STEP_MV = 3.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic comparator = 1'b0;
  logic [5:0] dac_code, trial_code, null_code, pu_code, pd_code;
  logic select_null, select_up, select_down, busy, done, select_slicers, trim_load;
  logic [3:0] fail;
  logic word_valid = 1'b0;
  logic [DQS-1:0][7:0] words;
  logic [DQS*8-1:0] word_bits = '0;
  logic [DQS*20-1:0] trim_seen, result_bits;
  logic [DQS-1:0][3:0][4:0] trim_late [3];
  logic [DQS-1:0][3:0][4:0] trim_trial, trim_result;
  logic loaded = 1'b0;
  string mode;
  int cycles = 0;

  cal_engine #(.DQS(DQS)) dut (
    .clk, .rst_n, .start, .votes(4'd1), .comparator,
    .dac_code, .trial_code, .select_null, .select_up, .select_down,
    .null_code, .pu_code, .pd_code, .busy, .done, .fail,
    .null_slicers(1'b1), .select_slicers, .word_valid, .words,
    .trim_trial, .trim_result, .trim_load
  );

  always #500 clk = ~clk;

  function automatic real offset_mv(int k);
    return -20.0 + 5.3 * real'(k);
  endfunction

  // impedance phases with 2 mV dac steps: null near dac 35, pull-up near 30, pull-down near 40
  always @(negedge clk) begin
    real input_mv, dac_mv;
    dac_mv = (real'(dac_code) - 35.0) * 2.0 - 1.0;
    input_mv = select_up ? (real'(trial_code) - 30.4) * 5.0
             : select_down ? (40.3 - real'(trial_code)) * 5.0 : 0.0;
    comparator <= (input_mv - dac_mv) > 0.0;
  end

  assign words = word_bits;
  assign trim_seen = trim_late[2];
  assign result_bits = trim_result;

  // slicers see their trim three words late

  always @(posedge clk) begin
    trim_late[2] <= trim_late[1];
    trim_late[1] <= trim_late[0];
    trim_late[0] <= trim_trial;
    if (trim_load)
      loaded <= 1'b1;
  end

  always @(posedge clk) begin
    #100;
    word_valid <= select_slicers && mode != "no_words";
    for (int k = 0; k < DQS * 4; k++) begin
      logic decision;
      decision = offset_mv(k) - (real'(trim_seen[5 * k +: 5]) - 16.0) * STEP_MV > 0.0;
      if (mode == "stuck" && k == 5)
        decision = 1'b1;
      word_bits[8 * (k / 4) + k % 4] <= decision;
      word_bits[8 * (k / 4) + k % 4 + 4] <= decision;
    end
  end

  initial begin
    if (!$value$plusargs("mode=%s", mode)) begin
      $display("case arguments missing");
      $finish;
    end
    for (int i = 0; i < 3; i++) trim_late[i] = {DQS * 4{5'd16}};
    #2100 rst_n = 1'b1;
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    while (!done && cycles < 5000) begin
      @(posedge clk);
      cycles++;
    end
    $display("cycles = %0d", cycles);
    $display("fail = %0d", fail);
    $display("loaded = %0d", loaded);
    $display("selected_after = %0d", select_slicers);
    for (int k = 0; k < DQS * 4; k++)
      $display("trim %0d = %0d", k, result_bits[5 * k +: 5]);
    $finish;
  end

endmodule
