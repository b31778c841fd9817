`timescale 1ps / 1fs

module mismatch_engine;

  localparam real ZQ_OHMS = 60.0;
  localparam int CYCLE_LIMIT = 2000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic comparator = 1'b0;
  logic [5:0] dac_code, trial_code, null_code, pu_code, pd_code;
  logic select_null, select_up, select_down, busy, done, select_slicers, trim_load;
  logic [3:0] fail;
  logic [0:0][7:0] words;
  logic [0:0][3:0][4:0] trim_trial, trim_result;
  int cycles = 0;

  // figures of one seed
  real vdd, dac_level [64], comparator_offset;
  real current [3][7];
  logic [31:0] slicer_high [4];

  cal_engine #(.DQS(1)) engine (
    .clk, .rst_n, .start, .votes(4'd1), .comparator,
    .dac_code, .trial_code, .select_null, .select_up, .select_down,
    .null_code, .pu_code, .pd_code, .busy, .done, .fail,
    .null_slicers(1'b1), .select_slicers, .word_valid(1'b1), .words,
    .trim_trial, .trim_result, .trim_load
  );

  always #500 clk = ~clk;

  localparam int ZQ = 0, UPPER = 1, LOWER = 2;

  // replica current at half supply from its legs, as the sum of each leg's own
  function automatic real legs(input int replica, input logic [5:0] code);
    real total;
    total = current[replica][0];
    for (int b = 0; b < 6; b++)
      if (code[b])
        total += current[replica][b + 1] - current[replica][0];
    return total;
  endfunction

  // pad voltage near half supply, each side taken as a resistor through its current there
  function automatic real zq_volts(input logic [5:0] code);
    real pulling_up;
    pulling_up = legs(ZQ, code);
    return vdd / 2 + (pulling_up - vdd / 2 / ZQ_OHMS) / (pulling_up / (vdd / 2) + 1.0 / ZQ_OHMS);
  endfunction

  function automatic real middle_volts(input logic [5:0] pu, input logic [5:0] trial);
    real pulling_up, pulling_down;
    pulling_up = legs(UPPER, pu);
    pulling_down = -legs(LOWER, trial);
    return vdd / 2 + (pulling_up - pulling_down) / ((pulling_up + pulling_down) / (vdd / 2));
  endfunction

  // comparator, clocked on the engine clock's falling edge
  always @(negedge clk) begin
    real input_volts;
    input_volts = select_up ? zq_volts(trial_code)
                : select_down ? middle_volts(pu_code, trial_code) : dac_level[31];
    comparator <= (input_volts - dac_level[dac_code]) > comparator_offset;
  end

  // each slicer's decision at its trial code, twice in a word
  for (genvar k = 0; k < 4; k++) begin : decisions
    assign words[0][k] = slicer_high[k][trim_trial[0][k]];
    assign words[0][k + 4] = slicer_high[k][trim_trial[0][k]];
  end

  task automatic read_figures(input string path);
    int file, count;
    string name, tail, slicer, code;
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "no figures file %s", path);
    count = 0;
    while ($fscanf(file, "%s = %f\n", name, value) == 2) begin
      count++;
      if (name == "vdd") begin
        vdd = value;
      end else if (name == "comparator_offset") begin
        comparator_offset = value;
      end else if (after(name, "dac_level_") != "") begin
        tail = after(name, "dac_level_");
        dac_level[tail.atoi()] = value;
      end else if (after(name, "zq_current_") != "") begin
        tail = after(name, "zq_current_");
        current[ZQ][leg(tail)] = value;
      end else if (after(name, "upper_current_") != "") begin
        tail = after(name, "upper_current_");
        current[UPPER][leg(tail)] = value;
      end else if (after(name, "lower_current_") != "") begin
        tail = after(name, "lower_current_");
        current[LOWER][leg(tail)] = value;
      end else if (after(name, "slicer_high_") != "") begin
        tail = after(name, "slicer_high_");
        slicer = tail.substr(0, 0);
        code = tail.substr(2, tail.len() - 1);
        slicer_high[slicer.atoi()][code.atoi()] = value > 0.5;
      end else begin
        $fatal(1, "unknown figure %s", name);
      end
    end
    $fclose(file);
    if (count != 1 + 1 + 64 + 3 * 7 + 4 * 32)
      $fatal(1, "%0d figures in %s", count, path);
  endtask

  // the rest of a figure's name after prefix, empty where it has another prefix
  function automatic string after(input string name, input string prefix);
    if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix)
      return "";
    return name.substr(prefix.len(), name.len() - 1);
  endfunction

  // leg index from the one-hot code in a figure's name, 0 for all legs off
  function automatic int leg(input string code);
    int value = code.atoi();
    for (int b = 0; b < 6; b++)
      if (value == 1 << b)
        return b + 1;
    if (value != 0)
      $fatal(1, "leg code %0d is not one-hot", value);
    return 0;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("figures=%s", path))
      $fatal(1, "no +figures=PATH");
    read_figures(path);
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    while (!done && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    if (!done)
      $fatal(1, "the engine did not end within %0d cycles", CYCLE_LIMIT);
    $display("engine_null_code = %0d", null_code);
    $display("engine_pu_code = %0d", pu_code);
    $display("engine_pd_code = %0d", pd_code);
    $display("engine_fail = %0d", fail);
    for (int k = 0; k < 4; k++)
      $display("engine_trim_%0d = %0d", k, trim_result[0][k]);
    $display("engine_cycles = %0d", cycles);
    $finish;
  end

endmodule
