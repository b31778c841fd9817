`timescale 1ps / 1fs

module model_dram #(parameter int DQS = 8) (
  input  logic       clk_word,
  input  logic [1:0] dram_command,
  input  logic       dram_vref_write,
  input  logic [5:0] dram_vref,
  input  logic       dram_odt
);

  localparam real UI = 125.0;
  localparam real READ_LATENCY = 7000.0;
  localparam int BURST = 16;
  localparam int DEPTH = 4;

  logic [5:0] vref_code = 6'd30;
  logic termination = 1'bx;
  // cleared only by bench logic, to train once with a VREF that settles at once
  bit vref_lag = 1;
  real vref_target = 30.0;
  real vref_start = 30.0;
  real vref_written_ps = 0.0;
  real vref_time_constant_ps = 1.0;
  bit write_open = 0;
  real vref_offset_mv = 0.0;
  logic [BURST-1:0] captured [DQS];
  logic [BURST-1:0] fifo [DEPTH * DQS];
  logic [6:0] pattern [DQS];
  integer count = 0;
  integer stored = 0;
  bit armed = 0;
  bit spurious = 0;
  bit release_toggles = 1;
  integer missing_edges = 0;
  integer toggle_seed = 23;
  real release_ps = -1.0e9;
  real last_crossing = -1.0e9;
  logic level [DQS];

  initial begin
    spurious = $test$plusargs("spurious_strobe");
    release_toggles = !$test$plusargs("quiet_release");
    void'($value$plusargs("missing_strobe_edges=%d", missing_edges));
    for (int dq = 0; dq < DQS; dq++) begin
      pattern[dq] = 7'h7f;
      level[dq] = 1'b0;
    end
  end

  // VREF in codes at an instant, lagging its mode register
  function automatic real vref_level(input real at_ps);
    real elapsed;
    if (!vref_lag)
      return vref_target;
    elapsed = at_ps > vref_written_ps ? at_ps - vref_written_ps : 0.0;
    return vref_target + (vref_start - vref_target) * $exp(-elapsed / vref_time_constant_ps);
  endfunction

  function automatic real vref(input real at_ps);
    return tables.vdd * (0.10 + 0.01 * vref_level(at_ps)) + 1.0e-3 * vref_offset_mv;
  endfunction

  // A write of n codes starts a first-order lag from the present level with a time constant of
  // t / ln(10 n), t being 100 ns for one code and 250 ns for more, so that every step comes within
  // a tenth of a code exactly at the short or long VREF time of an LPDDR4-class part.
  task automatic vref_write(input logic [5:0] code);
    integer steps;
    steps = code > vref_code ? code - vref_code : vref_code - code;
    if (steps == 0)
      return;
    vref_start = vref_level($realtime);
    vref_target = code;
    vref_written_ps = $realtime;
    vref_time_constant_ps = (steps == 1 ? 100.0e3 : 250.0e3) / $ln(10.0 * steps);
  endtask

  // mode register and commands
  // The logic launches both on the rising edge of clk_word, so they are taken on its falling edge.
  always @(negedge clk_word) begin
    if (dram_vref_write) begin
      vref_write(dram_vref);
      vref_code <= dram_vref;
      termination <= dram_odt;
    end
    if (dram_command == 2'd1)
      armed <= 1'b1;
    else if (dram_command == 2'd2 || dram_command == 2'd3)
      read_burst(dram_command == 2'd3);
  end

  // write sampler
  // A crossing more than three UI after the one before starts a burst, and the
  // first burst of sixteen crossings to complete after a write command enters
  // the FIFO. A read of the FIFO returns its latest burst.
  // The step tables hold the long channel terminated and the short one open, so the
  // termination mode register can't be chosen apart from the channel. A write burst
  // against any other termination, or before the register is written, stops the run.
  task automatic crossing(input real at_ps);
    real sampled_ps;
    if (armed && termination !== !dunstrobe_model.short_profile)
      $fatal(1, "DRAM write termination mode register %b on the %0s channel", termination,
             dunstrobe_model.short_profile ? "short" : "long");
    if (at_ps - last_crossing > 3 * UI)
      count = 0;
    last_crossing = at_ps;
    sampled_ps = at_ps + dunstrobe_model.noise.jitter();
    for (int dq = 0; dq < DQS; dq++)
      if (count < BURST)
        captured[dq][count] = !write_open
                              && dunstrobe_model.write_voltage(dq, sampled_ps) + dunstrobe_model.noise.volts() > vref(sampled_ps);
    count = count + 1;
    if (count == BURST && armed) begin
      for (int dq = 0; dq < DQS; dq++)
        fifo[(stored % DEPTH) * DQS + dq] = captured[dq];
      stored = stored + 1;
      armed = 0;
    end
  endtask

  function automatic logic next_prbs(input integer dq);
    logic bit_out;
    bit_out = pattern[dq][6] ^ pattern[dq][5];
    pattern[dq] = {pattern[dq][5:0], bit_out};
    return bit_out;
  endfunction

  // read driver
  // Data edges start READ_LATENCY after the falling edge that takes the
  // command, edge-aligned with the strobe, after a static preamble of two
  // strobe periods and one toggle. The strobe is held low for a postamble of
  // one and a half periods after the last bit and then released.
  task automatic read_burst(input bit own_pattern);
    real start;
    logic [BURST-1:0] burst [DQS];
    start = $realtime + READ_LATENCY;
    for (int dq = 0; dq < DQS; dq++) begin
      if (own_pattern)
        for (int k = 0; k < BURST; k++) burst[dq][k] = next_prbs(dq);
      else
        burst[dq] = stored > 0 ? fifo[((stored - 1) % DEPTH) * DQS + dq] : '0;
    end
    for (int dq = 0; dq < DQS; dq++) begin
      for (int k = 0; k < BURST; k++) begin
        if (burst[dq][k] != level[dq])
          dunstrobe_model.read_line.add(dq, start + k * UI, burst[dq][k] ? tables.vdd : -tables.vdd, dunstrobe_model.short_profile,
                              dunstrobe_model.short_profile ? 3 : 5);
        level[dq] = burst[dq][k];
      end
      if (level[dq])
        dunstrobe_model.read_line.add(dq, start + BURST * UI, -tables.vdd, dunstrobe_model.short_profile, dunstrobe_model.short_profile ? 3 : 5);
      level[dq] = 1'b0;
    end
    if (spurious)
      dunstrobe_model.receive.strobe_later(start - 8 * UI, 0);
    for (int k = -2; k < BURST - missing_edges; k++)
      dunstrobe_model.receive.strobe_later(start + k * UI, k % 2 == 0);
    release_ps = start + (BURST + 3) * UI;
    if (release_toggles)
      toggle_after_release();
  endtask

  // Released pads rest at the termination level, where the receiver's offset and noise toggle
  // the strobe. Each release gives an even run of two to six edges, the first within 100 ps and
  // each of the others 20 to 150 ps after the one before, so the strobe rests low again.
  task automatic toggle_after_release;
    real at;
    integer edges;
    edges = 2 * $dist_uniform(toggle_seed, 1, 3);
    at = release_ps + $dist_uniform(toggle_seed, 5, 100);
    for (int k = 0; k < edges; k++) begin
      dunstrobe_model.receive.strobe_later(at, k % 2 == 0);
      at = at + $dist_uniform(toggle_seed, 20, 150);
    end
  endtask

endmodule
