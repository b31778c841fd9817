`timescale 1ps / 1fs

module model_harness;

  localparam int DQS = 8;
  localparam int BURSTS = 8;

  logic clk_word = 1'b0;
  logic clk_q = 1'b0;
  logic [DQS * 4 - 1:0] dq_nibble = '0;
  logic [3:0] dqs_nibble = '0;
  logic drive_en = 1'b0;
  logic odt_on = 1'b0;
  logic [5:0] pu_code = 6'd32;
  logic [5:0] pd_active = 6'd32;
  logic [8:0] tx_delay = '0;
  logic [8:0] rx_delay = '0;
  logic [DQS * 6 - 1:0] vref_read = '0;
  logic [DQS * 20 - 1:0] slicer_trim;
  logic rx_short = 1'b0;
  logic gate = 1'b0;
  logic div_rstb = 1'b0;
  logic loopback = 1'b0;
  logic rclk, gated_strobe;
  logic [DQS * 4 - 1:0] slicer_q;
  logic cal_null = 1'b0, cal_up = 1'b0, cal_down = 1'b0;
  logic [5:0] cal_dac_code = 6'd32;
  logic [5:0] cal_trial = 6'd32;
  logic cal_q;
  logic [1:0] dram_command = 2'd0;
  logic dram_vref_write = 1'b0;
  logic [5:0] dram_vref = 6'd30;
  logic dram_odt = 1'b1;

  dunstrobe_model #(.DQS(DQS)) model (.*);

  always #500 clk_word = ~clk_word;
  always #250 clk_q = ~clk_q;

  integer write_offset = 0;
  integer errors = 0;
  integer bits = 0;
  logic [6:0] prbs = 7'h7f;
  logic [15:0] sent [DQS];
  wire [DQS * 4 - 1:0] flat_q = slicer_q;

  // serialiser: d3 and d2 change on the rising edge of clk_q, d1 and d0 on its falling edge
  logic [63:0] data_stream [DQS];
  logic [63:0] strobe_stream;
  integer slot = -1;

  always @(posedge clk_q)
    if (slot >= 0)
      for (int dq = 0; dq < DQS; dq++) begin
        dq_nibble[dq * 4 + 2] <= data_stream[dq][4 * slot + 2];
        dq_nibble[dq * 4 + 3] <= data_stream[dq][4 * slot + 3];
        dqs_nibble[2] <= strobe_stream[4 * slot + 2];
        dqs_nibble[3] <= strobe_stream[4 * slot + 3];
      end

  always @(negedge clk_q) begin
    if (slot >= 0) begin
      slot <= slot + 1;
      if (slot + 1 < 16)
        for (int dq = 0; dq < DQS; dq++) begin
          dq_nibble[dq * 4 + 0] <= data_stream[dq][4 * (slot + 1)];
          dq_nibble[dq * 4 + 1] <= data_stream[dq][4 * (slot + 1) + 1];
          dqs_nibble[0] <= strobe_stream[4 * (slot + 1)];
          dqs_nibble[1] <= strobe_stream[4 * (slot + 1) + 1];
        end
      else
        slot <= -1;
    end
  end

  function automatic logic next_bit;
    logic out;
    out = prbs[6] ^ prbs[5];
    prbs = {prbs[5:0], out};
    return out;
  endfunction

  task automatic write_burst;
    @(posedge clk_word);
    dram_command <= 2'd1;
    @(posedge clk_word);
    dram_command <= 2'd0;
    for (int dq = 0; dq < DQS; dq++) begin
      data_stream[dq] = '0;
      for (int k = 0; k < 16; k++) begin
        sent[dq][k] = next_bit();
        data_stream[dq][k + 4 + write_offset] = sent[dq][k];
      end
    end
    strobe_stream = '0;
    for (int k = 0; k < 16; k++) strobe_stream[k + 4] = k % 2 == 0;
    @(negedge clk_q);
    drive_en <= 1'b1;
    for (int dq = 0; dq < DQS; dq++) begin
      dq_nibble[dq * 4 + 0] <= data_stream[dq][0];
      dq_nibble[dq * 4 + 1] <= data_stream[dq][1];
    end
    dqs_nibble[0] <= strobe_stream[0];
    dqs_nibble[1] <= strobe_stream[1];
    slot <= 0;
    wait (slot == -1);
    #4000;
    drive_en <= 1'b0;
  endtask

  // compare a read burst against the bits written, at the best alignment
  task automatic read_burst;
    integer best, wrong, first, count;
    @(posedge clk_word);
    dram_command <= 2'd2;
    first = model.receive.logged;
    @(posedge clk_word);
    dram_command <= 2'd0;
    #6000;
    odt_on <= 1'b1;
    div_rstb <= 1'b1;
    gate <= 1'b1;
    #5000;
    gate <= 1'b0;
    div_rstb <= 1'b0;
    odt_on <= 1'b0;
    count = model.receive.logged - first;
    best = 16 * DQS;
    for (int shift = 0; shift + 16 <= count; shift++) begin
      wrong = 0;
      for (int dq = 0; dq < DQS; dq++)
        for (int k = 0; k < 16; k++)
          wrong += model.receive.decision_log[dq][(first + shift + k) % 1024] != sent[dq][k];
      if (wrong < best) best = wrong;
    end
    errors += best;
    bits += 16 * DQS;
  endtask

  // calibration by successive approximation, as cal_engine runs it with one vote
  task automatic calibrate;
    cal_null <= 1'b1;
    cal_dac_code <= 6'd0;
    for (int b = 5; b >= 0; b--) begin
      cal_dac_code[b] <= 1'b1;
      repeat (4) @(posedge clk_word);
      if (!cal_q) cal_dac_code[b] <= 1'b0;
    end
    cal_null <= 1'b0;
    cal_up <= 1'b1;
    cal_trial <= 6'd0;
    for (int b = 5; b >= 0; b--) begin
      cal_trial[b] <= 1'b1;
      repeat (4) @(posedge clk_word);
      if (cal_q) cal_trial[b] <= 1'b0;
    end
    repeat (2) @(posedge clk_word);
    pu_code <= cal_trial;
    cal_up <= 1'b0;
    cal_down <= 1'b1;
    cal_trial <= 6'd0;
    for (int b = 5; b >= 0; b--) begin
      cal_trial[b] <= 1'b1;
      repeat (4) @(posedge clk_word);
      if (!cal_q) cal_trial[b] <= 1'b0;
    end
    repeat (2) @(posedge clk_word);
    pd_active = cal_trial;
    cal_down <= 1'b0;
    $display("harness_pu_code = %0d", pu_code);
    $display("harness_pd_code = %0d", pd_active);
    $display("harness_dac_code = %0d", cal_dac_code);
  endtask

  // slicer nulls on the loopback strobe with the inputs shorted
  task automatic null_slicers;
    rx_short <= 1'b1;
    loopback <= 1'b1;
    div_rstb <= 1'b1;
    for (int dq = 0; dq < DQS; dq++)
      for (int k = 0; k < 4; k++) slicer_trim[(dq * 4 + k) * 5 +: 5] = 5'd0;
    strobe_stream = 64'haaaa_aaaa_aaaa_aaaa;
    for (int b = 4; b >= 0; b--) begin
      for (int dq = 0; dq < DQS; dq++)
        for (int k = 0; k < 4; k++) slicer_trim[(dq * 4 + k) * 5 + b] = 1'b1;
      repeat (3) begin
        @(negedge clk_q);
        dqs_nibble[0] <= 1'b0; dqs_nibble[1] <= 1'b1;
        slot <= 0;
        wait (slot == -1);
      end
      for (int dq = 0; dq < DQS; dq++)
        for (int k = 0; k < 4; k++)
          if (!flat_q[dq * 4 + k]) slicer_trim[(dq * 4 + k) * 5 + b] = 1'b0;
    end
    rx_short <= 1'b0;
    loopback <= 1'b0;
    div_rstb <= 1'b0;
    for (int dq = 0; dq < DQS; dq++)
      $display("harness_trims_%0d = %0d %0d %0d %0d", dq, slicer_trim[(dq * 4 + 0) * 5 +: 5], slicer_trim[(dq * 4 + 1) * 5 +: 5],
               slicer_trim[(dq * 4 + 2) * 5 +: 5], slicer_trim[(dq * 4 + 3) * 5 +: 5]);
  endtask

  initial begin
    integer value;
    for (int dq = 0; dq < DQS; dq++) begin
      vref_read[dq * 6 +: 6] = 6'd18;
      data_stream[dq] = '0;
      for (int k = 0; k < 4; k++) slicer_trim[(dq * 4 + k) * 5 +: 5] = 5'd16;
    end
    if ($value$plusargs("tx_delay=%d", value)) tx_delay = value;
    if ($value$plusargs("rx_delay=%d", value)) rx_delay = value;
    if ($value$plusargs("dram_vref=%d", value)) dram_vref = value;
    if ($test$plusargs("channel=short")) dram_odt = 1'b0;
    if ($value$plusargs("write_offset=%d", value)) write_offset = value;
    for (int dq = 0; dq < DQS; dq++)
      if ($value$plusargs($sformatf("vref_read_%0d=%%d", dq), value)) vref_read[dq * 6 +: 6] = value;
    wait (model.tables.loaded == 1);
    #2000;
    calibrate();
    if ($value$plusargs("pu_code=%d", value)) pu_code = value;
    if ($value$plusargs("pd_code=%d", value)) pd_active = value;
    null_slicers();
    @(posedge clk_word);
    dram_vref_write <= 1'b1;
    @(posedge clk_word);
    dram_vref_write <= 1'b0;
    // the DRAM's VREF settles within 250 ns of a mode-register write of any step
    #250000;
    for (int burst = 0; burst < BURSTS; burst++) begin
      write_burst();
      read_burst();
    end
    $display("harness_errors = %0d", errors);
    $display("harness_bits = %0d", bits);
    $display("harness_time_ns = %0.1f", $realtime / 1000.0);
    $finish;
  end

endmodule
