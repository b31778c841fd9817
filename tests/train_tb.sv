`timescale 1ps / 1fs

module train_tb;
  import dunstrobe_map::*;

  localparam int DQS = 8;

  logic clk_word = 1'b0;
  logic clk_q = 1'b0;
  logic rst_n;
  logic [7:0] reg_addr = 8'd0;
  logic reg_write = 1'b0;
  logic [31:0] reg_wdata = 32'd0;
  logic [31:0] reg_rdata;
  logic train = 1'b0;
  logic busy, done;
  logic [DQS-1:0][7:0] write_word = '0;
  logic write_valid = 1'b0;
  logic [DQS-1:0][7:0] read_word;
  logic read_valid;
  logic [DQS-1:0][3:0] dq_nibble;
  logic [3:0] dqs_nibble;
  logic drive_en, odt_on;
  logic [5:0] pu_code, pd_active;
  logic [8:0] tx_delay, rx_delay;
  logic [DQS-1:0][5:0] vref_read;
  logic [DQS-1:0][3:0][4:0] slicer_trim;
  logic rx_short, gate, div_rstb, loopback, rclk;
  logic [DQS-1:0][3:0] slicer_q;
  logic cal_null, cal_up, cal_down, cal_q;
  logic [5:0] cal_dac_code, cal_trial;
  logic [1:0] dram_command;
  logic dram_vref_write;
  logic [5:0] dram_vref;
  string mode;
  int cycles = 0;

  dunstrobe_ctrl #(.DQS(DQS)) dut (.*);
  slice_standin #(.DQS(DQS)) slice (.*);

  always #500 clk_word = ~clk_word;
  always #250 clk_q = ~clk_q;

  task automatic put(input logic [7:0] where, input logic [31:0] value);
    @(negedge clk_word);
    reg_addr = where;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  task automatic show(input string name, input logic [7:0] where);
    reg_addr = where;
    @(negedge clk_word);
    @(negedge clk_word);
    $display("%s = %0d", name, reg_rdata);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) begin
      $display("case arguments missing");
      $finish;
    end
    for (int d = 0; d < DQS; d++) begin
      slice.read_skew[d] = 4.0 * real'(d) - 14.0;
      slice.write_skew[d] = 10.0 - 3.0 * real'(d);
      slice.chain_offset_mv[d] = 6.0 * real'(d) - 21.4;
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
    slice.spurious_edge = (mode == "spurious");
    slice.silent = (mode == "silent");
    if (mode == "hung_calibration")
      force dut.cal_done = 1'b0;

    #100 rst_n = 1'b0;
    #2000 rst_n = 1'b1;
    put(CONTROL, 32'h10);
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
