`timescale 1ps / 1fs

module dunstrobe_ctrl_reset_tb;

  localparam int DQS = 8;

  logic rclk = 1'b0;
  logic gated_strobe = 1'bx;
  logic [DQS-1:0][3:0] slicer_q = 'x;
  logic cal_q = 1'bx;

  int checks = 0;
  int unknowns = 0;
  int precharge_checks = 0;
  int precharge_failures = 0;
  int precharge_edges = 0;
  int release_edges = -1;
  bit planted;

  `include "model/ctrl_instance.svh"

  task automatic check_known(input string when);
    checks++;
    if ($isunknown({reg_rdata, busy, done, read_word, read_valid, dq_nibble, dqs_nibble, drive_en, odt_on,
                    pu_code, pd_active, tx_delay, rx_delay, vref_read, slicer_trim, rx_short, gate,
                    div_rstb, loopback, cal_null, cal_up, cal_down, cal_dac_code, cal_trial,
                    dram_command, dram_vref_write, dram_vref, dram_odt, vref_precharge})) begin
      unknowns++;
      $display("unknown output %s at %0t", when, $time);
    end
  endtask

  task automatic check_precharge(input string what, input logic passed);
    checks++;
    precharge_checks++;
    if (passed !== 1'b1) begin
      precharge_failures++;
      $display("precharge check failed: %s at %0t", what, $time);
    end
  endtask

  // rising edges of clk_word from reset's release to the precharge's fall, that edge included
  always @(posedge clk_word)
    if (rst_n === 1'b1 && release_edges < 0)
      precharge_edges++;

  always @(negedge vref_precharge)
    if (rst_n === 1'b1 && release_edges < 0)
      release_edges = precharge_edges;

  // The analog inputs stay unknown and rclk stays still, as they would before the slice settles.
  // With +plant_unknown, drive_en is forced unknown at the nineteenth check after reset alone, which
  // the count must then report as one. With +plant_precharge, vref_precharge is forced high after
  // reset, which the release checks must catch.
  initial begin
    planted = $test$plusargs("plant_unknown");
    #100 rst_n = 1'b0;
    #1100;
    check_known("during reset");
    check_precharge("high during reset", vref_precharge);
    if ($test$plusargs("plant_precharge"))
      force vref_precharge = 1'b1;
    rst_n <= 1'b1;
    repeat (40) begin
      @(negedge clk_word);
      if (planted && checks == 20) begin
        force drive_en = 1'bx;
        check_known("after reset with drive_en planted");
        release drive_en;
      end else begin
        check_known("after reset");
      end
    end
    check_precharge("released on the second clk_word edge after reset", release_edges == 2);
    check_precharge("low after its release", vref_precharge === 1'b0);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_precharge_checks = %0d", precharge_checks);
    $display("reset_precharge_failures = %0d", precharge_failures);
    $display("precharge_release_cycles = %0d", release_edges);
    $display("%0d passed, %0d failed", checks - unknowns - precharge_failures, unknowns + precharge_failures);
    $finish;
  end

endmodule
