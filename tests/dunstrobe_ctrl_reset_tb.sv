`timescale 1ps / 1fs

module dunstrobe_ctrl_reset_tb;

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
  logic rx_short, gate, div_rstb, loopback;
  logic rclk = 1'b0;
  logic [DQS-1:0][3:0] slicer_q = 'x;
  logic cal_null, cal_up, cal_down;
  logic [5:0] cal_dac_code, cal_trial;
  logic cal_q = 1'bx;
  logic [1:0] dram_command;
  logic dram_vref_write;
  logic [5:0] dram_vref;
  int checks = 0;
  int unknowns = 0;

  dunstrobe_ctrl #(.DQS(DQS)) dut (.*);

  always #500 clk_word = ~clk_word;
  always #250 clk_q = ~clk_q;

  task automatic check_known(input string when);
    checks++;
    if ($isunknown({reg_rdata, busy, done, read_word, read_valid, dq_nibble, dqs_nibble, drive_en, odt_on,
                    pu_code, pd_active, tx_delay, rx_delay, vref_read, slicer_trim, rx_short, gate,
                    div_rstb, loopback, cal_null, cal_up, cal_down, cal_dac_code, cal_trial,
                    dram_command, dram_vref_write, dram_vref})) begin
      unknowns++;
      $display("unknown output %s at %0t", when, $time);
    end
  endtask

  // the analog inputs stay unknown and rclk stays still, as they would before the slice settles
  initial begin
    #100 rst_n = 1'b0;
    #1100;
    check_known("during reset");
    rst_n <= 1'b1;
    repeat (40) begin
      @(negedge clk_word);
      check_known("after reset");
    end
    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", checks - unknowns, unknowns);
    $finish;
  end

endmodule
