`timescale 1ps / 1fs

module dunstrobe_model #(parameter int DQS = 8) (
  input  logic [DQS-1:0][3:0]      dq_nibble,
  input  logic [3:0]               dqs_nibble,
  input  logic                     drive_en,
  input  logic                     odt_on,
  input  logic [5:0]               pu_code,
  input  logic [5:0]               pd_active,
  input  logic [8:0]               tx_delay,
  input  logic [8:0]               rx_delay,
  input  logic [DQS-1:0][5:0]      vref_read,
  input  logic [DQS-1:0][3:0][4:0] slicer_trim,
  input  logic                     rx_short,
  input  logic                     gate,
  input  logic                     div_rstb,
  input  logic                     loopback,
  output logic                     rclk,
  output logic                     gated_strobe,
  output logic [DQS-1:0][3:0]      slicer_q,
  input  logic                     cal_null,
  input  logic                     cal_up,
  input  logic                     cal_down,
  input  logic [5:0]               cal_dac_code,
  input  logic [5:0]               cal_trial,
  output logic                     cal_q,
  input  logic [1:0]               dram_command,
  input  logic                     dram_vref_write,
  input  logic [5:0]               dram_vref,
  input  logic                     dram_odt,
  input  logic                     clk_word,
  input  logic                     clk_q
);

  localparam real UI = 125.0;
  localparam real TERMINATION_OHM = 60.0;
  localparam real LINE_OHM = 2.0;

  // each phase's bit of every DQ
  wire [3:0][DQS-1:0] phase_bits;
  for (genvar dq = 0; dq < DQS; dq++) begin : phase_lanes
    for (genvar phase = 0; phase < 4; phase++) begin : phase_bit
      assign phase_bits[phase][dq] = dq_nibble[dq][phase];
    end
  end

  bit short_profile = 0;
  real amplitude [64];
  logic [DQS-1:0] last_bits = '0;
  logic last_strobe = 1'b0;

  model_tables tables ();
  model_events events ();
  model_channel #(.LINES(DQS)) write_line ();
  model_channel #(.LINES(DQS)) read_line ();
  model_short_pad #(.LINES(DQS)) pad ();
  model_noise noise ();
  model_dram #(.DQS(DQS)) dram (.clk_word, .dram_command, .dram_vref_write, .dram_vref, .dram_odt);
  model_receive #(.DQS(DQS)) receive (.gate, .div_rstb, .loopback, .rx_short, .rx_delay, .tx_delay,
                                      .vref_read, .slicer_trim, .rclk, .gated_strobe, .slicer_q);
  model_cal_slice cal (.clk_word, .cal_null, .cal_up, .cal_down, .cal_dac_code, .cal_trial, .pu_code, .cal_q);

  initial begin
    string channel;
    if ($value$plusargs("channel=%s", channel))
      short_profile = channel == "short";
    wait (tables.loaded == 1);
    select_channel(short_profile);
  end

  // Each pull-up code's step amplitude: the settled high level, solved on the
  // I-V table into the profile's load, over the step table's last value. A bench
  // may move the slice to the other channel while the bus is idle, which starts
  // both lines afresh.
  task automatic select_channel(input bit short);
    real load_ohm, far_high;
    short_profile = short;
    write_line.clear();
    read_line.clear();
    load_ohm = short_profile ? 0.0 : TERMINATION_OHM + LINE_OHM;
    for (int code = 0; code < 64; code++) begin
      far_high = cal.meeting(6'(code), 6'd0, load_ohm);
      if (!short_profile) far_high *= TERMINATION_OHM / (TERMINATION_OHM + LINE_OHM);
      amplitude[code] = far_high / tables.step(short_profile, 0, tables.STEPS);
    end
  endtask

  function automatic real write_voltage(input integer dq, input real at_ps);
    if (short_profile) return pad.voltage(dq, at_ps, pu_code, pd_active);
    return write_line.voltage(dq, at_ps, short_profile, 0);
  endfunction

  function automatic real read_voltage(input integer dq, input real at_ps);
    return read_line.voltage(dq, at_ps, short_profile, short_profile ? 3 : 5);
  endfunction

  // mux and driver
  // Nibble bit i leaves in phase i's UI; d0 and d1 were launched on the
  // falling edge of clk_q and d2 and d3 on the rising edge, so each is
  // settled when its phase opens. The lanes are walked only when a bit
  // has changed, since this runs every UI.
  task automatic launch(input integer phase);
    real now, crossing;
    logic [DQS-1:0] data;
    logic strobe;
    data = {DQS{drive_en}} & phase_bits[phase];
    if (short_profile) pad.record($realtime, data);
    if (data !== last_bits && !short_profile) begin
      now = $realtime;
      for (int dq = 0; dq < DQS; dq++)
        if (data[dq] != last_bits[dq])
          write_line.add(dq, now + tables.launch_ps, data[dq] ? amplitude[pu_code] : -amplitude[pu_code],
                         short_profile, 0);
      last_bits = data;
    end
    strobe = drive_en & dqs_nibble[phase];
    if (strobe != last_strobe) begin
      now = $realtime;
      crossing = now + tables.strobe_launch_ps + tables.dcdl_ps[tx_delay]
                 + tables.clock_time(short_profile);
      events.post(crossing, 1, 0);
    end
    if (dqs_nibble[phase] != last_strobe)
      receive.loop_edge($realtime + tables.strobe_launch_ps);
    last_strobe = dqs_nibble[phase];
  endtask

  task automatic handle(input integer kind, input real at_ps, input integer number);
    case (kind)
      1: dram.crossing(at_ps);
      2: receive.at_gate(at_ps, number);
      3: receive.divide(at_ps, number);
      4: receive.decide(number, at_ps);
      default: $fatal(1, "unknown model event %0d", kind);
    endcase
  endtask

  always @(posedge clk_q) begin
    launch(0);
    #(UI) launch(1);
  end

  always @(negedge clk_q) begin
    launch(2);
    #(UI) launch(3);
  end

endmodule
