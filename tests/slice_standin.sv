`timescale 1ps / 1fs

module slice_standin #(
  parameter int DQS = 8
) (
  input  logic                      clk_word,
  input  logic                      clk_q,
  input  logic [DQS-1:0][3:0]       dq_nibble,
  input  logic [3:0]                dqs_nibble,
  input  logic                      drive_en,
  input  logic                      odt_on,
  input  logic [5:0]                pu_code,
  input  logic [5:0]                pd_active,
  input  logic [8:0]                tx_delay,
  input  logic [8:0]                rx_delay,
  input  logic [DQS-1:0][5:0]       vref_read,
  input  logic [DQS-1:0][3:0][4:0]  slicer_trim,
  input  logic                      rx_short,
  input  logic                      gate,
  input  logic                      div_rstb,
  input  logic                      loopback,
  output logic                      rclk,
  output logic                      gated_strobe,
  output logic [DQS-1:0][3:0]       slicer_q,
  input  logic                      cal_null,
  input  logic                      cal_up,
  input  logic                      cal_down,
  input  logic [5:0]                cal_dac_code,
  input  logic [5:0]                cal_trial,
  output logic                      cal_q,
  input  logic [1:0]                dram_command,
  input  logic                      dram_vref_write,
  input  logic [5:0]                dram_vref,
  input  logic                      dram_odt
);

  localparam real UI = 125.0;
  localparam real LOW_MV = 120.0;
  localparam real HIGH_MV = 340.0;
  localparam real RAMP = 40.0;
  localparam real DQ_LAG = 60.0;
  localparam real WRITE_LEAD = 15.0;
  localparam real WRITE_KEEP_OUT = 20.0;
  localparam real TRIM_STEP_MV = 3.0;
  localparam real WRITE_TILT = 24.0;

  real read_skew [DQS];
  real write_skew [DQS];
  real chain_offset_mv [DQS];
  real write_low_mv [DQS];
  real write_high_mv [DQS];
  logic [5:0] dram_code = 6'd30;
  logic dram_termination = 1'bx;
  real slicer_offset_mv [DQS][4];
  logic [6:0] dram_history = 7'h7f;
  logic spurious_edge = 1'b0;
  logic silent = 1'b0;
  real isi_mv = 0.0;
  real first_edge = 7060.0;
  logic [DQS*4-1:0] q_bits = '0;
  logic [DQS*4-1:0] nibble_bits;
  logic [DQS*20-1:0] trim_bits;
  logic [DQS*6-1:0] vref_bits;

  assign nibble_bits = dq_nibble;
  assign trim_bits = slicer_trim;
  assign vref_bits = vref_read;

  initial begin
    for (int d = 0; d < DQS; d++) begin
      read_skew[d] = 0.0;
      write_skew[d] = 0.0;
      chain_offset_mv[d] = 0.0;
      write_low_mv[d] = 150.0;
      write_high_mv[d] = 500.0;
      for (int k = 0; k < 4; k++)
        slicer_offset_mv[d][k] = 0.0;
    end
    rclk = 1'b0;
  end

  assign slicer_q = q_bits;

  // calibration: null at dac 35, pull-up at 30, pull-down at 40, in 2 mV dac steps
  always @(negedge clk_word) begin
    real input_mv, dac_mv;
    dac_mv = (real'(cal_dac_code) - 35.0) * 2.0 - 1.0;
    input_mv = cal_up ? (real'(cal_trial) - 30.4) * 5.0 : cal_down ? (40.3 - real'(cal_trial)) * 5.0 : 0.0;
    cal_q <= #200 (input_mv - dac_mv) > 0.0;
  end

  // transmitted bits, one UI after another from each rising edge of clk_q
  localparam int DEPTH = 256;
  logic [DQS-1:0] sent [DEPTH];
  logic sent_strobe [DEPTH];
  real sent_start [DEPTH];
  int sent_count = 0;

  always @(posedge clk_q) begin
    logic [DQS*4-1:0] nibbles;
    logic [3:0] strobe;
    real edge_time;
    edge_time = $realtime;
    #1;
    for (int d = 0; d < DQS; d++)
      nibbles[4 * d +: 2] = nibble_bits[4 * d +: 2];
    strobe[1:0] = dqs_nibble[1:0];
    #250;
    for (int d = 0; d < DQS; d++)
      nibbles[4 * d + 2 +: 2] = nibble_bits[4 * d + 2 +: 2];
    strobe[3:2] = dqs_nibble[3:2];
    for (int k = 0; k < 4; k++) begin
      int slot;
      slot = sent_count % DEPTH;
      for (int d = 0; d < DQS; d++)
        sent[slot][d] = nibbles[4 * d + k] && drive_en;
      sent_strobe[slot] = strobe[k];
      sent_start[slot] = edge_time + UI * k;
      if (sent_count > 0 && sent_strobe[(sent_count - 1) % DEPTH] != strobe[k])
        transmit_crossing(edge_time + UI * k);
      sent_count++;
    end
  end

  function automatic logic sent_bit(int d, real when);
    for (int n = sent_count - 1; n >= 0 && n > sent_count - DEPTH; n--)
      if (sent_start[n % DEPTH] <= when)
        return sent[n % DEPTH][d];
    return 1'b0;
  endfunction

  function automatic real sent_phase(real when);
    real phase;
    phase = when - sent_start[(sent_count - 1) % DEPTH];
    while (phase < 0.0) phase += UI;
    while (phase >= UI) phase -= UI;
    return phase;
  endfunction

  // The DRAM's VREF is 10 % of 700 mV plus 1 % a code. A DQ's write eye is open between its low and
  // high levels, WRITE_KEEP_OUT from each UI boundary at its middle level, and tilts by WRITE_TILT
  // over its height, so its centre in time moves with the VREF that it is sampled against.
  function automatic logic write_decision(int d, real when, logic sent_value);
    real level, vref_mv, phase, keep_left, keep_right;
    vref_mv = 70.0 + 7.0 * real'(dram_code);
    if (vref_mv <= write_low_mv[d]) return 1'b1;
    if (vref_mv >= write_high_mv[d]) return 1'b0;
    level = (vref_mv - write_low_mv[d]) / (write_high_mv[d] - write_low_mv[d]) - 0.5;
    keep_left = WRITE_KEEP_OUT + WRITE_TILT * level;
    keep_right = WRITE_KEEP_OUT - WRITE_TILT * level;
    phase = sent_phase(when);
    return (phase < keep_left || UI - phase < keep_right) ? ~sent_value : sent_value;
  endfunction

  // DRAM: sixteen crossings after a write command fill its FIFO, each sampling the bit that
  // began WRITE_LEAD before it, moved by the transmit delay and the DQ's skew
  logic [15:0] fifo_bits [DQS];
  int captured = 16;
  real capture_time [$];
  int capture_index [$];
  event capture_queued;

  // commands are read at the falling edge of clk_word, half a word after they are launched
  always @(negedge clk_word) begin
    if (dram_command == 2'd1)
      captured = 0;
    if (dram_vref_write) begin
      dram_code <= dram_vref;
      dram_termination <= dram_odt;
    end
  end

  task automatic transmit_crossing(input real when);
    if (loopback)
      receive_crossing(when + 250.0);
    if (captured < 16) begin
      capture_time.push_back(when - WRITE_LEAD + real'(tx_delay));
      capture_index.push_back(captured);
      captured++;
      -> capture_queued;
    end
  endtask

  // each sample is taken once the bits around it have been sent
  always begin
    real sample;
    int index;
    if (capture_time.size() == 0)
      @(capture_queued);
    sample = capture_time.pop_front();
    index = capture_index.pop_front();
    if (sample + 400.0 > $realtime)
      #(sample + 400.0 - $realtime);
    for (int d = 0; d < DQS; d++)
      fifo_bits[d][index] = write_decision(d, sample - write_skew[d], sent_bit(d, sample - write_skew[d]));
  end

  // DRAM reads: preamble held low, sixteen bits edge-aligned with the strobe, one more strobe period
  logic [15:0] burst_bits [DQS];
  real burst_start = -1.0e9;

  always @(negedge clk_word) begin
    if (dram_command[1] && !silent) begin
      real first;
      first = $realtime + first_edge;
      for (int d = 0; d < DQS; d++)
        burst_bits[d] = (dram_command == 2'd3) ? dunstrobe_map::prbs_after(dram_history) : fifo_bits[d];
      if (dram_command == 2'd3)
        dram_history = dunstrobe_map::prbs_advance(dram_history);
      burst_start = first;
      fork
        begin
          if (spurious_edge) begin
            #(first - $realtime - 6.0 * UI);
            pad_crossing($realtime, 1'b0);
          end
        end
        begin
          #(first - $realtime);
          for (int c = 0; c < 18; c++) begin
            pad_crossing($realtime, c % 2 == 0);
            #UI;
          end
        end
      join_none
    end
  end

  // a zero is lifted by isi_mv for each one among the four bits of the burst before it
  function automatic real bit_level(int d, int n);
    int ones;
    if (n < 0 || n >= 16)
      return 0.0;
    if (burst_bits[d][n])
      return HIGH_MV;
    ones = 0;
    for (int k = n - 4; k < n; k++)
      if (k >= 0 && burst_bits[d][k])
        ones++;
    return LOW_MV + isi_mv * real'(ones);
  endfunction

  function automatic real pad_level(int d, real when);
    real position, earlier, later, blend;
    int n;
    position = when - burst_start - read_skew[d];
    n = $floor(position / UI);
    earlier = (n >= 1 && n <= 16) ? bit_level(d, n - 1) : 0.0;
    later = bit_level(d, n);
    position = position - UI * n;
    if (position >= RAMP / 2.0 && position <= UI - RAMP / 2.0)
      return later;
    if (position > UI - RAMP / 2.0) begin
      earlier = later;
      later = bit_level(d, n + 1);
      position = position - UI;
    end
    blend = (position + RAMP / 2.0) / RAMP;
    return earlier + (later - earlier) * blend;
  endfunction

  // read gate, receive delay line and divider
  int phase = 0;

  always @(negedge div_rstb) begin
    phase = 0;
    rclk = 1'b0;
  end

  // the strobe after the gate, which clocks the gate's count
  logic strobe_level = 1'b0;

  assign gated_strobe = strobe_level && gate && !loopback;

  task automatic pad_crossing(input real when, input logic rising);
    if (!loopback) begin
      strobe_level = rising;
      receive_crossing(when);
    end
  endtask

  real fire_time [$];
  event fire_queued;

  task automatic receive_crossing(input real when);
    if (gate) begin
      fire_time.push_back(when + real'(rx_delay) + 30.0);
      -> fire_queued;
    end
  endtask

  always begin
    real fire;
    int k;
    if (fire_time.size() == 0)
      @(fire_queued);
    fire = fire_time.pop_front();
    if (fire > $realtime)
      #(fire - $realtime);
    if (div_rstb) begin
      k = phase % 4;
      phase++;
      for (int d = 0; d < DQS; d++) begin
        real input_mv, threshold_mv;
        threshold_mv = 7.0 * (10.0 + real'(vref_bits[6 * d +: 6])) - chain_offset_mv[d];
        input_mv = rx_short ? 0.0 : pad_level(d, $realtime - 30.0 - DQ_LAG) - threshold_mv;
        q_bits[4 * d + k] <= #20 (input_mv + slicer_offset_mv[d][k]
                                  - (real'(trim_bits[20 * d + 5 * k +: 5]) - 16.0) * TRIM_STEP_MV) > 0.0;
      end
      if (k == 1) rclk = 1'b1;
      if (k == 3) rclk = 1'b0;
    end
  end

endmodule
