`timescale 1ps / 1fs

module train_tb;
  import dunstrobe_map::*;

  localparam int DQS = 8;

  logic rclk, gated_strobe;
  logic [DQS-1:0][3:0] slicer_q;
  logic cal_q;
  string mode;
  int cycles = 0;
  int first_tx_delay = -1;

  `include "model/ctrl_instance.svh"
  slice_standin #(.DQS(DQS)) slice (.*);

`ifdef DRAM_STEPS
  defparam ctrl.sequencer.DRAM_STEPS = `DRAM_STEPS;
`endif

  task automatic show(input string name, input logic [7:0] where);
    reg_addr = where;
    @(negedge clk_word);
    @(negedge clk_word);
    $display("%s = %0d", name, reg_rdata);
  endtask

  // the write centre at the DRAM's starting VREF, as the write VREF walk ends
  always @(posedge ctrl.sequencer.recentre)
    first_tx_delay = ctrl.sequencer.tx_delay;

  // The first write burst after a mode-register write that moves the DRAM's VREF must wait 100 ns
  // after a step of one code and 250 ns after a larger one.
  real vref_written_at = 0.0;
  int vref_step = 0;
  int settled_bursts = 0;
  int unsettled_bursts = 0;

  always @(negedge clk_word) begin
    if (dram_vref_write && dram_vref != slice.dram_code) begin
      vref_written_at = $realtime;
      vref_step = (dram_vref > slice.dram_code) ? dram_vref - slice.dram_code : slice.dram_code - dram_vref;
    end
    if (dram_command == 2'd1 && vref_step != 0) begin
      if ($realtime - vref_written_at < ((vref_step == 1) ? 100000.0 : 250000.0))
        unsettled_bursts++;
      else
        settled_bursts++;
      vref_step = 0;
    end
  end

  // cycles of the DRAM VREF walk up, and the highest code that it wrote
  int walk_up_cycles = 0;
  int walk_top = 0;

  always @(negedge clk_word)
    if (ctrl.sequencer.state.name() == "DRAM_UP") begin
      walk_up_cycles++;
      if (dram_vref_write && dram_vref > walk_top)
        walk_top = dram_vref;
    end

  initial begin
    if (!$value$plusargs("mode=%s", mode)) begin
      $display("case arguments missing");
      $finish;
    end
    for (int d = 0; d < DQS; d++) begin
      slice.read_skew[d] = 4.0 * real'(d) - 14.0;
      slice.write_skew[d] = 10.0 - 3.0 * real'(d);
      slice.chain_offset_mv[d] = 6.0 * real'(d) - 21.4;
      slice.write_low_mv[d] = 139.7 + 3.0 * real'(d);
      slice.write_high_mv[d] = 489.7 + 3.0 * real'(d);
      for (int k = 0; k < 4; k++)
        slice.slicer_offset_mv[d][k] = 2.5 * real'(k) - 4.0 + real'(d);
    end
    if (mode == "floor")
      slice.chain_offset_mv[3] = -60.0;
    if (mode == "floor_narrow")
      slice.chain_offset_mv[3] = -230.0;
    if (mode == "ceiling")
      slice.chain_offset_mv[3] = 300.0;
    if (mode == "isi")
      slice.isi_mv = 10.0;
    if (mode == "write_floor")
      slice.write_low_mv[5] = 40.0;
    if (mode == "write_ceiling")
      slice.write_high_mv[5] = 600.0;
    if (mode == "write_open")
      for (int d = 0; d < DQS; d++) begin
        slice.write_low_mv[d] = 0.0;
        slice.write_high_mv[d] = 0.0;
      end
    slice.spurious_edge = (mode == "spurious");
    slice.silent = (mode == "silent");
    if (mode == "hung_calibration")
      force ctrl.cal_done = 1'b0;
    if (mode == "long_walk")
      for (int d = 0; d < DQS; d++) begin
        slice.write_low_mv[d] = 60.0;
        slice.write_high_mv[d] = 508.0;
      end
    void'($value$plusargs("first_edge=%f", slice.first_edge));

    #100 rst_n = 1'b0;
    #2000 rst_n = 1'b1;
    put(CONTROL, 32'h10);
    if (mode == "long_walk") begin
      put(LATENCY, 32'hf0);
      put(DRAM_VREF, 32'd0);
    end
    if (mode == "floor_narrow")
      put(LANE + 8'd3, 32'd3);
    if (mode == "ceiling")
      put(LANE + 8'd3, 32'd57);
    @(negedge clk_word) train = 1'b1;
    @(negedge clk_word) train = 1'b0;
    while (!done && cycles < 100000) begin
      @(negedge clk_word);
      cycles++;
    end
    $display("cycles = %0d", cycles);
    $display("settled_bursts = %0d", settled_bursts);
    $display("unsettled_bursts = %0d", unsettled_bursts);
    $display("walk_up_cycles = %0d", walk_up_cycles);
    $display("walk_top = %0d", walk_top);
    $display("dram_limit = %0d", ctrl.sequencer.DRAM_LIMIT);
    $display("first_tx_delay = %0d", first_tx_delay);
    $display("dram_mode = %0d %0d", slice.dram_code, slice.dram_termination);
    show("dram_vref", DRAM_VREF);
    show("fail", FAIL);
    show("codes", CODES);
    show("short_codes", CODES | SHORT);
    show("gate_delay", GATE_DELAY);
    show("rx_delay", RX_DELAY);
    show("tx_delay", TX_DELAY);
    show("trained", STATUS);
    for (int d = 0; d < DQS; d++) begin
      reg_addr = LANE + 8'(d);
      @(negedge clk_word);
      @(negedge clk_word);
      $display("vref %0d = %0d", d, reg_rdata[5:0]);
      $display("slip %0d = %0d", d, reg_rdata[10:8]);
      $display("write_offset %0d = %0d", d, reg_rdata[13:12]);
      reg_addr = DELAY_EDGES + 8'(d);
      @(negedge clk_word);
      @(negedge clk_word);
      $display("read_edges %0d = %0d %0d", d, reg_rdata[8:0], reg_rdata[24:16]);
      reg_addr = VREF_EDGES + 8'(d);
      @(negedge clk_word);
      @(negedge clk_word);
      $display("vref_edges %0d = %0d %0d", d, reg_rdata[5:0], reg_rdata[13:8]);
      $display("vref_floor %0d = %0d", d, reg_rdata[15]);
      reg_addr = DRAM_EDGES + 8'(d);
      @(negedge clk_word);
      @(negedge clk_word);
      $display("dram_edges %0d = %0d %0d", d, reg_rdata[5:0], reg_rdata[13:8]);
      reg_addr = WRITE_EDGES + 8'(d);
      @(negedge clk_word);
      @(negedge clk_word);
      $display("write_edges %0d = %0d %0d", d, reg_rdata[8:0], reg_rdata[24:16]);
      reg_addr = TRIM + 8'(d);
      @(negedge clk_word);
      @(negedge clk_word);
      for (int k = 0; k < 4; k++)
        $display("trim %0d %0d = %0d", d, k, reg_rdata[5 * k +: 5]);
    end
    $finish;
  end

endmodule
