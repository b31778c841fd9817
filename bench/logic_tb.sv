`timescale 1ps / 1fs

module logic_tb;
  import dunstrobe_map::*;

  localparam int DQS = 8;
  localparam int TRAIN_LIMIT = 200000;
  localparam int READ_WAIT = 30;

  logic rclk, gated_strobe;
  logic [DQS-1:0][3:0] slicer_q;
  logic cal_q;

  `include "model/ctrl_instance.svh"
  dunstrobe_model #(.DQS(DQS)) model (.*);

  int checks = 0;
  int failures = 0;
  int cycles;
  int training_round = 0;
  int first_tx_delay = -1;
  logic [DQS-1:0][1:0] first_offset;
  logic [7:0] bank = 8'd0;

  // the write centre and offsets at which the write VREF walk runs, before tx_delay is centred again
  always @(negedge clk_word)
    if (ctrl.training && ctrl.sequencer.vref_phase && !ctrl.sequencer.recentre) begin
      first_tx_delay = ctrl.sequencer.tx_delay;
      first_offset = ctrl.sequencer.write_offset;
    end

  task automatic check(input string what, input logic passed);
    checks++;
    if (passed !== 1'b1) begin
      failures++;
      $display("check failed: %s", what);
    end
  endtask

  // register read
  task automatic get(input logic [7:0] where, output logic [31:0] value);
    @(negedge clk_word);
    reg_addr = where;
    @(negedge clk_word);
    @(negedge clk_word);
    value = reg_rdata;
  endtask

  // training time by step: calibration, gate, read eye, write eye, DRAM VREF walk, read VREF, the rest
  localparam int STEPS = 7;
  int step_cycles [STEPS];

  function automatic int step_of(input string state, input string next);
    if (state.substr(0, 3) == "CAL_") return 0;
    if (state.substr(0, 4) == "GATE_") return 1;
    if (state.substr(0, 4) == "READ_") return 2;
    if (state.substr(0, 5) == "WRITE_") return 3;
    if (state.substr(0, 4) == "DRAM_" || (state == "MODE_WAIT" && next == "WRITE_SWEEP")) return 4;
    if (state.substr(0, 4) == "VREF_") return 5;
    return 6;
  endfunction

  always @(negedge clk_word)
    if (ctrl.training)
      step_cycles[step_of(ctrl.sequencer.state.name(), ctrl.sequencer.mode_next.name())]++;

  // training, bounded by its own time-outs and a bench limit far above them
  task automatic run_training();
    first_tx_delay = -1;
    for (int k = 0; k < STEPS; k++)
      step_cycles[k] = 0;
    @(negedge clk_word) train = 1'b1;
    @(negedge clk_word) train = 1'b0;
    cycles = 0;
    while (!done && cycles < TRAIN_LIMIT) begin
      @(negedge clk_word);
      cycles++;
    end
    check("training ends within the bench limit", done && !busy);
    training_round++;
    $display("training_cycles = %0d", cycles);
  endtask

  // host bursts: PRBS7 words written into the DRAM's FIFO and read back
  logic [6:0] host_state = 7'h35;
  logic [DQS-1:0][7:0] host_sent [2];

  function automatic logic [7:0] host_next();
    logic [7:0] value;
    for (int i = 0; i < 8; i++) begin
      value[i] = host_state[6] ^ host_state[5];
      host_state = {host_state[5:0], value[i]};
    end
    return value;
  endfunction

  task automatic host_write();
    for (int w = 0; w < 2; w++)
      for (int d = 0; d < DQS; d++)
        host_sent[w][d] = host_next();
    put(COMMAND, 32'd1);
    for (int w = 0; w < 2; w++) begin
      write_word = host_sent[w];
      write_valid = 1'b1;
      @(negedge clk_word);
    end
    write_valid = 1'b0;
    write_word = '0;
    repeat (8) @(negedge clk_word);
  endtask

  // a read of the DRAM's FIFO (2) or of its own running pattern (3), whose next bits the model holds
  task automatic host_read(input string what, input logic [1:0] command);
    logic [DQS-1:0][7:0] got [4];
    int count;
    count = 0;
    if (command == 2'd3)
      for (int d = 0; d < DQS; d++) begin
        logic [6:0] state;
        state = model.dram.pattern[d];
        for (int w = 0; w < 2; w++) begin
          logic [7:0] bits;
          for (int i = 0; i < 8; i++) begin
            bits[i] = state[6] ^ state[5];
            state = {state[5:0], bits[i]};
          end
          host_sent[w][d] = bits;
        end
      end
    put(COMMAND, 32'(command));
    repeat (READ_WAIT) begin
      @(negedge clk_word);
      if (read_valid) begin
        if (count < 4)
          got[count] = read_word;
        count++;
      end
    end
    check({what, ": two words a burst"}, count == 2);
    for (int w = 0; w < 2; w++)
      for (int d = 0; d < DQS; d++)
        check($sformatf("%s: word %0d of DQ %0d", what, w, d), count > w && got[w][d] === host_sent[w][d]);
  endtask

  // codes at the slice while the host writes and reads
  logic [5:0] long_pd, long_odt, short_pu, short_pd;
  int terminated = 0;
  int driven = 0;
  logic watch = 1'b0;

  always @(negedge clk_word)
    if (watch) begin
      if (odt_on) begin
        terminated++;
        check("termination at odt_code", pd_active === long_odt);
        check("no termination while driving", !drive_en);
      end else if (drive_en) begin
        driven++;
        check("short pull-down while driving", pd_active === short_pd);
        check("short pull-up while driving", pu_code === short_pu);
      end
    end

  // slicer offsets left after the nulls, from the model's own offsets and trim step
  task automatic check_slicers();
    logic [31:0] value;
    real residual, worst;
    worst = 0.0;
    for (int d = 0; d < DQS; d++) begin
      get(TRIM + 8'(d), value);
      for (int k = 0; k < 4; k++) begin
        residual = model.receive.slicer_offset_mv[d * 4 + k]
                   - (real'(value[5 * k +: 5]) - 16.0) * model.tables.slicer_trim_mv;
        if (residual < 0.0) residual = -residual;
        if (residual > worst) worst = residual;
        check($sformatf("slicer %0d of DQ %0d nulled to 8 mV", k, d), residual <= 8.0);
      end
    end
    $display("slicer_residual_mv = %0.2f", worst);
  endtask

  task automatic report_training();
    logic [31:0] value;
    $display("training_us = %0.3f", real'(cycles) / 1000.0);
    $display("step_calibration_us = %0.3f", real'(step_cycles[0]) / 1000.0);
    $display("step_gate_us = %0.3f", real'(step_cycles[1]) / 1000.0);
    $display("step_read_eye_us = %0.3f", real'(step_cycles[2]) / 1000.0);
    $display("step_write_eye_us = %0.3f", real'(step_cycles[3]) / 1000.0);
    $display("step_dram_vref_us = %0.3f", real'(step_cycles[4]) / 1000.0);
    $display("step_read_vref_us = %0.3f", real'(step_cycles[5]) / 1000.0);
    $display("step_other_us = %0.3f", real'(step_cycles[6]) / 1000.0);
    get(FAIL, value);
    $display("fail = %0d", value[7:0]);
    get(CODES | bank, value);
    $display("pu_code = %0d", value[5:0]);
    $display("pd_code = %0d", value[13:8]);
    get(GATE_DELAY | bank, value);
    $display("gate_delay = %0d", value);
    get(RX_DELAY | bank, value);
    $display("rx_delay = %0d", value);
    get(TX_DELAY | bank, value);
    $display("tx_delay = %0d", value);
    $display("first_tx_delay = %0d", first_tx_delay);
    get(DRAM_VREF | bank, value);
    $display("dram_vref = %0d", value);
    for (int d = 0; d < DQS; d++) begin
      get((LANE + 8'(d)) | bank, value);
      $display("vref_read_%0d = %0d", d, value[5:0]);
      $display("bit_slip_%0d = %0d", d, value[10:8]);
      get((VREF_EDGES + 8'(d)) | bank, value);
      $display("vref_low_%0d = %0d", d, value[5:0]);
      $display("vref_high_%0d = %0d", d, value[13:8]);
      get((WRITE_EDGES + 8'(d)) | bank, value);
      $display("write_left_%0d = %0d", d, value[8:0]);
      $display("write_right_%0d = %0d", d, value[24:16]);
      get((DRAM_EDGES + 8'(d)) | bank, value);
      $display("dram_low_%0d = %0d", d, value[5:0]);
      $display("dram_high_%0d = %0d", d, value[13:8]);
    end
  endtask

  // the selected profile's mode registers in the DRAM
  task automatic check_mode(input string what);
    logic [31:0] value;
    get(DRAM_VREF | bank, value);
    check({what, ": DRAM VREF mode register from the profile"}, model.dram.vref_code === value[5:0]);
    get(MODE | bank, value);
    check({what, ": DRAM termination mode register from the profile"}, model.dram.termination === value[1]);
  endtask

  // A profile change writes the DRAM's mode registers and holds busy while its VREF settles.
  task automatic select_profile(input bit short);
    int waited;
    bank = short ? SHORT : 8'd0;
    model.select_channel(short);
    put(CONTROL, short ? 32'h000000f1 : 32'h000000f0);
    waited = 0;
    @(negedge clk_word);
    while (busy && waited < 1000) begin
      @(negedge clk_word);
      waited++;
    end
    $display("profile_settle_cycles = %0d", waited);
    check("profile change waits for the DRAM's VREF", waited >= 250 && !busy);
    check_mode(short ? "short profile selected" : "long profile selected");
  endtask

  // a mode-register write of the profile's registers from the host, waited out
  task automatic load_mode();
    put(COMMAND, 32'h100);
    @(negedge clk_word);
    while (busy)
      @(negedge clk_word);
  endtask

  // The VREF burst written by the host with the DRAM's VREF at code, and whether each DQ reads it back.
  task automatic host_vref_burst(input logic [5:0] code, input bit set_mode, output logic [DQS-1:0] passed);
    logic [15:0] burst;
    logic [DQS-1:0][7:0] got [2];
    int count;
    if (set_mode) begin
      put(DRAM_VREF | bank, 32'(code));
      load_mode();
    end
    burst = prbs_burst(7'h2d);
    put(COMMAND, 32'd1);
    for (int w = 0; w < 2; w++) begin
      for (int d = 0; d < DQS; d++)
        write_word[d] = burst[8 * w +: 8];
      write_valid = 1'b1;
      @(negedge clk_word);
    end
    write_valid = 1'b0;
    write_word = '0;
    repeat (8) @(negedge clk_word);
    put(COMMAND, 32'd2);
    count = 0;
    repeat (READ_WAIT) begin
      @(negedge clk_word);
      if (read_valid) begin
        if (count < 2)
          got[count] = read_word;
        count++;
      end
    end
    for (int d = 0; d < DQS; d++)
      passed[d] = count == 2 && {got[1][d], got[0][d]} === burst;
  endtask

  // Each DQ's write VREF edges as the host finds them at the trained transmit delay, on either side
  // of every edge that training stored, and the transmit delay's centre at the trained VREF. The walk
  // judged each code once the DRAM's VREF had come within a tenth of a code of it, from below on the
  // way up and from above on the way down, so a DQ that fails at its stored edge with the VREF settled
  // must pass there with the VREF a tenth of a code toward the side the walk came from. One code
  // outside the edges it must fail with the VREF settled.
  task automatic check_write_vref(input string what);
    logic [31:0] value, trained;
    logic [5:0] low [DQS];
    logic [5:0] high [DQS];
    logic [5:0] bottom, top;
    logic [DQS-1:0] passed;
    logic [DQS-1:0] passed_at [64];
    logic [DQS-1:0] passed_near [2][64];
    logic [31:0] lane [DQS];
    bit tried [64];
    bit tried_near [2][64];
    logic edge_passed;
    int code, run_start, best_start, best_end, tx, settling_edges;
    bit in_run;
    for (int c = 0; c < 64; c++) begin
      tried[c] = 0;
      tried_near[0][c] = 0;
      tried_near[1][c] = 0;
    end
    settling_edges = 0;
    get(DRAM_VREF | bank, trained);
    bottom = 6'd0;
    top = 6'd63;
    for (int d = 0; d < DQS; d++) begin
      get((DRAM_EDGES + 8'(d)) | bank, value);
      low[d] = value[5:0];
      high[d] = value[13:8];
      if (low[d] > bottom) bottom = low[d];
      if (high[d] < top) top = high[d];
      check($sformatf("%s: DQ %0d write VREF edges around the trained VREF", what, d),
            low[d] <= trained[5:0] && trained[5:0] <= high[d] && low[d] > 6'd0 && high[d] < 6'd63);
    end
    check({what, ": DRAM VREF in the middle of the range that every DQ passes"},
          trained[5:0] == 6'((7'(bottom) + 7'(top)) >> 1));

    // the walk's own transmit delay and write offsets for the edges
    get(TX_DELAY | bank, value);
    tx = value;
    put(TX_DELAY | bank, 32'(first_tx_delay));
    for (int d = 0; d < DQS; d++) begin
      get((LANE + 8'(d)) | bank, value);
      lane[d] = value;
      put((LANE + 8'(d)) | bank, {lane[d][31:14], first_offset[d], lane[d][11:0]});
    end
    for (int d = 0; d < DQS; d++)
      for (int side = 0; side < 4; side++) begin
        code = (side == 0) ? low[d] - 1 : (side == 1) ? low[d] : (side == 2) ? high[d] : high[d] + 1;
        code = code & 63;
        if (!tried[code]) begin
          host_vref_burst(6'(code), 1'b1, passed);
          passed_at[code] = passed;
        end
        tried[code] = 1;
        if (side == 0 || side == 3) begin
          check($sformatf("%s: DQ %0d fails at write VREF code %0d", what, d, code), passed_at[code][d] === 1'b0);
        end else begin
          edge_passed = passed_at[code][d];
          if (edge_passed !== 1'b1) begin
            if (!tried_near[side - 1][code]) begin
              model.dram.vref_offset_mv = (side == 1 ? 1.0 : -1.0) * 1.0e3 * 0.001 * model.tables.vdd;
              host_vref_burst(6'(code), 1'b1, passed);
              model.dram.vref_offset_mv = 0.0;
              passed_near[side - 1][code] = passed;
            end
            tried_near[side - 1][code] = 1;
            edge_passed = passed_near[side - 1][code][d];
            settling_edges += (edge_passed === 1'b1);
          end
          check($sformatf("%s: DQ %0d passes at write VREF code %0d", what, d, code), edge_passed === 1'b1);
        end
      end
    $display("%s_edges_within_settling = %0d", what, settling_edges);
    put(DRAM_VREF | bank, trained);
    load_mode();
    check_mode({what, ": trained VREF back"});
    for (int d = 0; d < DQS; d++)
      put((LANE + 8'(d)) | bank, lane[d]);

    // transmit delay over the whole line at the trained VREF
    in_run = 0;
    best_start = -1;
    best_end = -1;
    for (code = 0; code < 512; code += 4) begin
      put(TX_DELAY | bank, 32'(code));
      host_vref_burst(trained[5:0], 1'b0, passed);
      if (&passed) begin
        if (!in_run) run_start = code;
        in_run = 1;
        if (code - run_start > best_end - best_start) begin
          best_start = run_start;
          best_end = code;
        end
      end else begin
        in_run = 0;
      end
    end
    put(TX_DELAY | bank, 32'(tx));
    put(DRAM_VREF | bank, trained);
    load_mode();
    $display("%s_write_window = %0d %0d", what, best_start, best_end);
    check({what, ": transmit delay centred at the trained VREF"},
          best_start >= 0 && (2 * tx - best_start - best_end) ** 2 <= 64);
  endtask

  // A write that fails after a good one keeps every code and puts the DRAM back on the profile's VREF.
  task automatic failed_write(input string what);
    logic [31:0] value;
    logic [31:0] prior [4];
    get(TX_DELAY | bank, prior[0]);
    get(RX_DELAY | bank, prior[1]);
    get(DRAM_VREF | bank, prior[2]);
    get(LANE | bank, prior[3]);
    run_training();
    get(FAIL, value);
    $display("%s_fail = %0d", what, value[7:0]);
    check({what, ": write step fails"}, value[7:0] === 8'h40);
    get(TX_DELAY | bank, value);
    check({what, ": transmit delay kept"}, value === prior[0]);
    get(RX_DELAY | bank, value);
    check({what, ": receive delay kept"}, value === prior[1]);
    get(DRAM_VREF | bank, value);
    check({what, ": DRAM VREF kept"}, value === prior[2]);
    get(LANE | bank, value);
    check({what, ": read VREF kept"}, value === prior[3]);
    check_mode(what);
  endtask

  // a calibration that fails after a good one keeps the good codes
  task automatic failed_calibration(input string what, input real zq_ohm, input int stuck,
                                    input logic [7:0] flags);
    logic [31:0] long_prior, long_now, fail_flags, short_prior, short_now;
    get(CODES, long_prior);
    get(CODES | SHORT, short_prior);
    model.cal.zq_ohm = zq_ohm;
    model.cal.stuck = stuck;
    run_training();
    get(FAIL, fail_flags);
    get(CODES, long_now);
    get(CODES | SHORT, short_now);
    $display("%s_fail = %0d", what, fail_flags[7:0]);
    check({what, ": fail flags"}, fail_flags[7:0] === flags);
    check({what, ": long codes kept"}, long_now === long_prior);
    check({what, ": short codes kept"}, short_now === short_prior);
    check({what, ": selects released"}, !cal_null && !cal_up && !cal_down);
    model.cal.zq_ohm = 60.0;
    model.cal.stuck = -1;
  endtask

  // read VREF codes of the nominal training, to compare with those found with chain offsets
  logic [5:0] nominal_vref [DQS];

  task automatic train_and_check(input string what);
    logic [31:0] value;
    run_training();
    report_training();
    get(FAIL, value);
    check({what, ": trained without a fail flag"}, value[7:0] == 8'd0);
    get(STATUS, value);
    check({what, ": profile marked trained"}, value[2]);
    check_slicers();
  endtask

  // The DRAM's VREF lags its mode register in every case but one. A first training with the lag off,
  // from the registers as they were, gives the DRAM VREF that the training with the lag must match.
  logic [5:0] unlagged_vref;
  logic [31:0] saved [4 + DQS];

  task automatic train_without_lag();
    logic [31:0] value;
    get(DRAM_VREF | bank, value);
    saved[0] = value;
    get(TX_DELAY | bank, value);
    saved[1] = value;
    get(RX_DELAY | bank, value);
    saved[2] = value;
    get(GATE_DELAY | bank, value);
    saved[3] = value;
    for (int d = 0; d < DQS; d++) begin
      get((LANE + 8'(d)) | bank, value);
      saved[4 + d] = value;
    end
    model.dram.vref_lag = 1'b0;
    run_training();
    model.dram.vref_lag = 1'b1;
    $display("unlagged_training_us = %0.3f", real'(cycles) / 1000.0);
    get(FAIL, value);
    check("trained with the DRAM's VREF settling at once", value[7:0] == 8'd0);
    get(DRAM_VREF | bank, value);
    unlagged_vref = value[5:0];
    $display("unlagged_dram_vref = %0d", unlagged_vref);
    put(DRAM_VREF | bank, saved[0]);
    put(TX_DELAY | bank, saved[1]);
    put(RX_DELAY | bank, saved[2]);
    put(GATE_DELAY | bank, saved[3]);
    for (int d = 0; d < DQS; d++)
      put((LANE + 8'(d)) | bank, saved[4 + d]);
  endtask

  task automatic compare_lag();
    logic [31:0] value;
    get(DRAM_VREF | bank, value);
    $display("lagged_dram_vref = %0d", value[5:0]);
    check("the same DRAM VREF with and without the DRAM's lag", value[5:0] === unlagged_vref);
    if ($test$plusargs("lag_comparison")) begin
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
      $finish;
    end
  endtask

  // data, with write, read, idle and pattern read, then the transmit delay moved
  task automatic traffic(input string what, input int bursts, input bit sweep);
    logic [31:0] trained_tx;
    get(TX_DELAY | bank, trained_tx);
    for (int n = 0; n < bursts; n++) begin
      host_write();
      host_read($sformatf("%s: burst %0d", what, n), 2'd2);
      repeat (40) @(negedge clk_word);
      host_read($sformatf("%s: pattern %0d after idle", what, n), 2'd3);
    end
    for (int shift = -2; shift <= 2; shift++) begin
      put(TX_DELAY | bank, 32'(int'(trained_tx) + 4 * shift));
      host_write();
      host_read($sformatf("%s: transmit delay moved by %0d", what, 4 * shift), 2'd2);
    end

    // the write strobe anywhere in one strobe period leaves the reads alone
    for (int step = 0; step < (sweep ? 10 : 0); step++) begin
      put(TX_DELAY | bank, 32'((int'(trained_tx) + 25 * step) % 512));
      host_write();
      host_read($sformatf("%s: pattern with the write strobe at %0d", what, 25 * step), 2'd3);
    end
    put(TX_DELAY | bank, trained_tx);
  endtask

  // The short channel's read low rests at 0 V, below vref_dac's lowest code, so a DQ's low VREF
  // edge is taken at code 0 while its high edge leaves room. A chain offset that brings the high
  // edge down near code 0 must still fail the read step.
  task automatic clipped_read(input string what, input int dq, input real offset_mv, input int start);
    logic [31:0] value, rx_prior;
    get(RX_DELAY | SHORT, rx_prior);
    put((LANE + 8'(dq)) | SHORT, 32'(start));
    model.receive.chain_offset_mv[dq] = offset_mv;
    run_training();
    get(FAIL, value);
    $display("%s_fail = %0d", what, value[7:0]);
    check({what, ": read step fails"}, value[7:0] === 8'h20);
    get(RX_DELAY | SHORT, value);
    check({what, ": receive delay kept"}, value === rx_prior);
    get((LANE + 8'(dq)) | SHORT, value);
    check({what, ": read VREF kept"}, value[5:0] === 6'(start));
    model.receive.chain_offset_mv[dq] = 0.0;
  endtask

  task automatic short_channel();
    logic [31:0] value, edges, lane;
    int floored;
    bank = SHORT;
    put(CONTROL, 32'h000000f1);
    train_without_lag();
    train_and_check("short channel");
    compare_lag();
    check_write_vref("short");
    check_mode("short channel");
    floored = 0;
    for (int d = 0; d < DQS; d++) begin
      get((VREF_EDGES + 8'(d)) | SHORT, edges);
      get((LANE + 8'(d)) | SHORT, lane);
      if (edges[5:0] == 6'd0) begin
        floored++;
        check($sformatf("DQ %0d high VREF edge 10 codes or more above a low edge at code 0", d),
              edges[13:8] >= 6'd10);
      end
      check($sformatf("DQ %0d read VREF between its edges", d),
            lane[5:0] == 6'((edges[5:0] + edges[13:8]) >> 1));
    end
    $display("vref_floor_dqs = %0d", floored);
    check("a short channel read low below vref_dac's range", floored > 0);
    traffic("short channel", 4, 1'b0);
    clipped_read("high_edge_near_floor", 2, -210.0, 2);
  endtask

  // read gate: instants of its closing, the divider's reset and the last FIFO write of each burst
  real gate_closed_at, divider_reset_at, last_write_at;
  int rclk_rises = 0;
  int bursts_seen = 0;
  logic closed_by_count;

  always @(negedge gate)
    if (!loopback) begin
      gate_closed_at = $realtime;
      closed_by_count = ctrl.reader.ended;
    end

  always @(negedge div_rstb)
    divider_reset_at = $realtime;

  always @(posedge rclk) begin
    rclk_rises++;
    if (ctrl.fifo.write)
      last_write_at = $realtime;
  end

  // one read of the DRAM's FIFO after a host write, at a gate position in UI after the command
  task automatic gate_read(input int position, output int count, output bit exact, output bit counted);
    logic [31:0] trained_gate;
    get(GATE_DELAY | bank, trained_gate);
    put(GATE_DELAY | bank, 32'(((position / 8) << 8) | (position % 8)));
    host_write();
    count = 0;
    exact = 1'b1;
    rclk_rises = 0;
    put(COMMAND, 32'd2);
    repeat (READ_WAIT) begin
      @(negedge clk_word);
      if (read_valid) begin
        for (int d = 0; d < DQS; d++)
          if (count > 1 || read_word[d] !== host_sent[count][d])
            exact = 1'b0;
        count++;
      end
    end
    exact = exact && count == 2;
    counted = ctrl.gate_counted;
    put(GATE_DELAY | bank, trained_gate);
  endtask

  // A burst's gate closes on its count inside the postamble, before the pads are released, and the
  // toggles after the release add no word. The divider is reset only after the last FIFO write.
  task automatic counted_read(input string what, input int position);
    int count;
    bit exact, counted;
    real release_at;
    int toggles_before;
    toggles_before = model.receive.blocked;
    gate_read(position, count, exact, counted);
    release_at = model.receive.gate_arrival(model.dram.release_ps);
    check({what, ": two exact words"}, exact);
    check({what, ": count ended first"}, counted && closed_by_count);
    check({what, ": gate closed before the release"}, gate_closed_at < release_at);
    check({what, ": toggles after the release blocked"}, model.receive.blocked > toggles_before);
    check({what, ": five rph1 edges"}, rclk_rises == 5);
    check({what, ": divider reset after the last write"}, divider_reset_at > last_write_at);
    $display("%s_close_before_release_ps = %0.1f", what, release_at - gate_closed_at);
    $display("%s_write_after_close_ps = %0.1f", what, last_write_at - gate_closed_at);
  endtask

  // An opening whose count does not end closes on its deadline, and the divider is reset then.
  task automatic deadline_read(input string what, input int position, output bit exact);
    int count;
    bit counted;
    gate_read(position, count, exact, counted);
    $display("%s_words = %0d", what, count);
    $display("%s_counted = %0d", what, counted);
    check({what, ": closed on the deadline"}, !counted && !closed_by_count);
    check({what, ": divider reset within six cycles of the deadline"},
          divider_reset_at > gate_closed_at && divider_reset_at - gate_closed_at < 6000.0);
  endtask

  task automatic read_gate_cases();
    logic [31:0] value, trained_rx, trained_gate;
    int position, low, high, count;
    bit exact, counted;
    get(RX_DELAY | bank, trained_rx);
    get(GATE_DELAY | bank, trained_gate);
    position = 8 * int'(trained_gate[11:8]) + int'(trained_gate[3:0]);

    // both ends of the passing receive window
    low = 0;
    high = 511;
    for (int d = 0; d < DQS; d++) begin
      get((DELAY_EDGES + 8'(d)) | bank, value);
      if (int'(value[8:0]) > low) low = int'(value[8:0]);
      if (int'(value[24:16]) < high) high = int'(value[24:16]);
    end
    $display("receive_window = %0d %0d", low, high);
    put(RX_DELAY | bank, 32'(low));
    counted_read("window_low", position);
    put(RX_DELAY | bank, 32'(high));
    counted_read("window_high", position);
    put(RX_DELAY | bank, trained_rx);
    counted_read("trained", position);

    // openings early, late and after the burst, each followed by a read at the trained gate
    deadline_read("gate_early", position - 4, exact);
    check("gate_early: burst not delivered", !exact);
    counted_read("after_early", position);
    gate_read(position + 4, count, exact, counted);
    $display("gate_late_words = %0d", count);
    $display("gate_late_counted = %0d", counted);
    check("gate_late: burst not delivered", !exact);
    counted_read("after_late", position);
    deadline_read("gate_after_burst", position + 40, exact);
    check("gate_after_burst: no word", rclk_rises == 0);
    counted_read("after_burst", position);

    // A burst short of its last strobe edge never ends its count. The deadline closes the gate on
    // the high strobe, which gives the divider its last edge, so the words may still arrive, and
    // only the count fails the gate point.
    model.dram.missing_edges = 1;
    deadline_read("short_burst", position, exact);
    check("short_burst: deadline before the release",
          gate_closed_at < model.receive.gate_arrival(model.dram.release_ps));
    run_training();
    get(FAIL, value);
    $display("short_burst_fail = %0d", value[7:0]);
    check("short_burst: gate step fails", value[7:0] === 8'h10);
    get(GATE_DELAY | bank, value);
    check("short_burst: gate kept", value === trained_gate);
    model.dram.missing_edges = 0;
    counted_read("after_short_burst", position);
  endtask

  initial begin
    logic [31:0] value;
    real vref_step_mv, offset_mv;
    int rounds;

    #100 rst_n = 1'b0;
    #2000 rst_n = 1'b1;
    wait (model.tables.loaded == 1);

    if ($test$plusargs("channel=short")) begin
      short_channel();
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
      $finish;
    end

    // nominal training and data
    train_without_lag();
    train_and_check("nominal");
    compare_lag();
    for (int d = 0; d < DQS; d++) begin
      get(LANE + 8'(d), value);
      nominal_vref[d] = value[5:0];
    end
    check_write_vref("nominal");
    check_mode("nominal");
    traffic("nominal", 12, 1'b1);
    read_gate_cases();

    // a write channel left open, and a DRAM VREF that reads so high that the eye runs past code 0
    model.dram.write_open = 1'b1;
    failed_write("write_open");
    model.dram.write_open = 1'b0;
    get(DRAM_EDGES, value);
    model.dram.vref_offset_mv = 7.0 * (real'(value[5:0]) + 3.0);
    failed_write("write_vref_clipped");
    model.dram.vref_offset_mv = 0.0;
    traffic("after failed writes", 2, 1'b0);

    // calibrations that can't succeed
    failed_calibration("zq_open", 1.0e9, -1, 8'b0000_0110);
    failed_calibration("zq_short", 0.0, -1, 8'b0000_0110);
    failed_calibration("zq_30_ohm", 30.0, -1, 8'b0000_0110);
    failed_calibration("stuck_high", 60.0, 1, 8'b0000_0111);
    failed_calibration("stuck_low", 60.0, 0, 8'b0000_0111);

    // a spurious strobe edge before every read preamble, and each DQ with its own chain offset,
    // whose read VREF must land on its own eye centre
    model.dram.spurious = 1'b1;
    vref_step_mv = 1.0e3 * (model.tables.vref_volts[40] - model.tables.vref_volts[20]) / 20.0;
    for (int d = 0; d < DQS; d++)
      model.receive.chain_offset_mv[d] = 6.0 * real'(d) - 20.0;
    train_and_check("spurious edge and offsets");
    for (int d = 0; d < DQS; d++) begin
      get(LANE + 8'(d), value);
      offset_mv = model.receive.chain_offset_mv[d];
      $display("offset_vref_%0d = %0d", d, value[5:0]);
      check($sformatf("DQ %0d read VREF follows its offset", d),
            ((real'(value[5:0]) - real'(nominal_vref[d])) * vref_step_mv - offset_mv) ** 2
              <= (1.5 * vref_step_mv) ** 2);
    end
    traffic("spurious edge and offsets", 6, 1'b0);
    model.dram.spurious = 1'b0;

    // both profiles trained, each on its own channel, then switched both ways with no retraining
    select_profile(1'b1);
    train_and_check("short after long");
    check_write_vref("short_after_long");
    traffic("short after long", 2, 1'b0);
    rounds = training_round;
    select_profile(1'b0);
    traffic("switched to long", 4, 1'b0);

    // the short profile drives at its halved codes and terminates reads at odt_code
    get(CODES, value);
    long_pd = value[13:8];
    long_odt = value[21:16];
    get(CODES | SHORT, value);
    short_pu = value[5:0];
    short_pd = value[13:8];
    check("short odt_code is the long pull-down", value[21:16] === long_pd);
    select_profile(1'b1);
    watch = 1'b1;
    traffic("switched to short", 4, 1'b0);
    watch = 1'b0;
    check("short profile drove", driven > 0);
    check("short profile terminated", terminated > 0);
    check("profiles switched with no retraining", training_round == rounds);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
