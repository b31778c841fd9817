`timescale 1ps / 1fs

module dunstrobe_ctrl_reset_tb;

  localparam int DQS = 8;

  logic rclk = 1'b0;
  logic gated_strobe = 1'bx;
  logic [DQS-1:0][3:0] slicer_q = 'x;
  logic cal_q = 1'bx;

  int checks = 0;
  int unknowns = 0;
  bit planted;

  `include "model/ctrl_instance.svh"

  task automatic check_known(input string when);
    checks++;
    if ($isunknown({reg_rdata, busy, done, read_word, read_valid, dq_nibble, dqs_nibble, drive_en, odt_on,
                    pu_code, pd_active, tx_delay, rx_delay, vref_read, slicer_trim, rx_short, gate,
                    div_rstb, loopback, cal_null, cal_up, cal_down, cal_dac_code, cal_trial,
                    dram_command, dram_vref_write, dram_vref, dram_odt})) begin
      unknowns++;
      $display("unknown output %s at %0t", when, $time);
    end
  endtask

  // The analog inputs stay unknown and rclk stays still, as they would before the slice settles.
  // With +plant_unknown, drive_en is forced unknown at the twentieth check alone, which the count
  // must then report as one.
  initial begin
    planted = $test$plusargs("plant_unknown");
    #100 rst_n = 1'b0;
    #1100;
    check_known("during reset");
    rst_n <= 1'b1;
    repeat (40) begin
      @(negedge clk_word);
      if (planted && checks == 19) begin
        force drive_en = 1'bx;
        check_known("after reset with drive_en planted");
        release drive_en;
      end else begin
        check_known("after reset");
      end
    end
    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", checks - unknowns, unknowns);
    $finish;
  end

endmodule
