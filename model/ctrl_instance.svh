  // The including module declares DQS and the slice's outputs rclk, gated_strobe, slicer_q and cal_q first.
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
  logic vref_precharge;
  logic [DQS-1:0][3:0][4:0] slicer_trim;
  logic rx_short, gate, div_rstb, loopback;
  logic cal_null, cal_up, cal_down;
  logic [5:0] cal_dac_code, cal_trial;
  logic [1:0] dram_command;
  logic dram_vref_write;
  logic [5:0] dram_vref;
  logic dram_odt;

  dunstrobe_ctrl #(.DQS(DQS)) ctrl (.*);

  always #500 clk_word = ~clk_word;
  always #250 clk_q = ~clk_q;

  // register write
  task automatic put(input logic [7:0] where, input logic [31:0] value);
    @(negedge clk_word);
    reg_addr = where;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask
