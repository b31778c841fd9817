`timescale 1ps / 1fs

module model_receive #(parameter int DQS = 8) (
  input  logic                     gate,
  input  logic                     div_rstb,
  input  logic                     loopback,
  input  logic                     rx_short,
  input  logic [8:0]               rx_delay,
  input  logic [8:0]               tx_delay,
  input  logic [DQS-1:0][5:0]      vref_read,
  input  logic [DQS-1:0][3:0][4:0] slicer_trim,
  output logic                     rclk,
  output logic                     gated_strobe,
  output logic [DQS-1:0][3:0]      slicer_q
);

  localparam real SLICER_SIGMA_MV = 8.0;
  localparam real CLOCK_TO_Q = 20.0;

  logic [DQS * 6 - 1:0] vref_flat;
  logic [DQS * 20 - 1:0] trim_flat;
  logic [DQS * 4 - 1:0] decided = '0;
  assign vref_flat = vref_read;
  assign trim_flat = slicer_trim;
  assign slicer_q = decided;

  // decisions in order of sampling, which a bench may read back
  logic [1023:0] decision_log [DQS];
  integer logged = 0;

  real chain_offset_mv [DQS];
  real slicer_offset_mv [DQS * 4];
  integer edges = 0;
  integer seed = 11;

  initial begin
    real value;
    rclk = 1'b0;
    for (int dq = 0; dq < DQS; dq++) begin
      chain_offset_mv[dq] = 0.0;
      if ($value$plusargs($sformatf("offset_mv_%0d=%%f", dq), value))
        chain_offset_mv[dq] = value;
      for (int k = 0; k < 4; k++) begin
        slicer_offset_mv[dq * 4 + k] = SLICER_SIGMA_MV * $dist_normal(seed, 0, 1000) / 1000.0;
        if ($value$plusargs($sformatf("slicer_offset_mv_%0d_%0d=%%f", dq, k), value))
          slicer_offset_mv[dq * 4 + k] = value;
      end
    end
  end

  always @(negedge div_rstb) begin
    edges = 0;
    rclk <= 1'b0;
  end

  // strobe from the DRAM pad, gated ahead of the receive delay line
  function automatic real gate_arrival(input real dram_ps);
    return dram_ps + tables.half_time(dunstrobe_model.short_profile, dunstrobe_model.short_profile ? 2 : 3)
           + tables.receive_delay_ps;
  endfunction

  task automatic strobe_later(input real dram_ps, input integer rising);
    dunstrobe_model.events.post(gate_arrival(dram_ps), 2, rising);
  endtask

  // The gate is an AND ahead of the delay line, so the count's clock is the strobe that passes it,
  // and the gate closing or opening on a high strobe makes an edge of its own.
  logic strobe_level = 1'b0;
  integer blocked = 0;

  assign gated_strobe = strobe_level && gate && !loopback;

  function automatic real line_ps(input real gate_ps);
    return gate_ps - tables.receive_delay_ps + tables.strobe_receive_ps + tables.dcdl_ps[rx_delay];
  endfunction

  task automatic at_gate(input real gate_ps, input integer rising);
    if (loopback) return;
    strobe_level = rising != 0;
    if (gate)
      dunstrobe_model.events.post(line_ps(gate_ps), 3, rising);
    else
      blocked = blocked + 1;
  endtask

  always @(gate)
    if (strobe_level && !loopback)
      dunstrobe_model.events.post(line_ps($realtime), 3, gate);

  // transmit strobe taken at the receive delay line's input in loopback
  task automatic loop_edge(input real mux_ps);
    if (loopback)
      dunstrobe_model.events.post(mux_ps + tables.dcdl_ps[tx_delay] + tables.dcdl_ps[rx_delay], 3, 0);
  endtask

  // divider: each strobe edge gives the next phase
  // rx_div starts on a rising edge of its clock. When the first bit's crossing makes rph1, the receive path inverts,
  // so a rising crossing at the pads cannot be the divider's first edge.
  task automatic divide(input real at_ps, input integer rising);
    integer phase;
    if (!div_rstb || (edges == 0 && rising && tables.first_bit_phase < 1.5)) return;
    phase = edges % 4;
    edges = edges + 1;
    if (phase == 1) rclk <= 1'b1;
    if (phase == 3) rclk <= 1'b0;
    dunstrobe_model.events.post(at_ps + tables.phase_ps[phase], 4, phase);
  endtask

  // slicer input in mV: chain gain on the pad against VREF, then the slicer's own offset less its trim
  task automatic decide(input integer phase, input real at_ps);
    real input_mv, sampled_ps;
    logic [DQS-1:0] decision;
    sampled_ps = at_ps + dunstrobe_model.noise.jitter();
    for (int dq = 0; dq < DQS; dq++) begin
      input_mv = slicer_offset_mv[dq * 4 + phase]
                 - (real'(trim_flat[(dq * 4 + phase) * 5 +: 5]) - 16.0) * tables.slicer_trim_mv
                 + tables.receive_gain * 1e3 * dunstrobe_model.noise.volts();
      if (!rx_short)
        input_mv += tables.receive_gain * (1e3 * (dunstrobe_model.read_voltage(dq, sampled_ps)
                    - tables.vref_volts[vref_flat[dq * 6 +: 6]]) + chain_offset_mv[dq]);
      decision[dq] = input_mv > 0.0;
    end
    for (int dq = 0; dq < DQS; dq++) begin
      decided[dq * 4 + phase] <= #(CLOCK_TO_Q) decision[dq];
      decision_log[dq][logged % 1024] = decision[dq];
    end
    logged = logged + 1;
  endtask

endmodule
