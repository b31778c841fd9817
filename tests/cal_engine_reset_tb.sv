`timescale 1ps / 1fs

module cal_engine_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [3:0] votes = 4'd1;
  logic comparator = 1'bx;
  logic [5:0] dac_code, trial_code, null_code, pu_code, pd_code;
  logic select_null, select_up, select_down, busy, done;
  logic [3:0] fail;
  logic select_slicers, trim_load;
  logic [7:0][3:0][4:0] trim_trial, trim_result;
  int checks = 0;
  int unknowns = 0;

  cal_engine dut (
    .clk, .rst_n, .start, .votes, .comparator,
    .dac_code, .trial_code, .select_null, .select_up, .select_down,
    .null_code, .pu_code, .pd_code, .busy, .done, .fail,
    .null_slicers(1'b0), .select_slicers, .word_valid(1'b0), .words('0),
    .trim_trial, .trim_result, .trim_load
  );

  always #500 clk = ~clk;

  task automatic check_known(input string when);
    logic [367:0] outputs;
    outputs = {dac_code, trial_code, null_code, pu_code, pd_code,
               select_null, select_up, select_down, busy, done, fail,
               select_slicers, trim_trial, trim_result, trim_load};
    checks++;
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("unknown output %s: %b", when, outputs);
    end
  endtask

  // the comparator stays unknown throughout, as an unsettled analog input would
  initial begin
    #1200;
    check_known("during reset");
    rst_n <= 1'b1;
    repeat (20) begin
      @(negedge clk);
      check_known("after reset");
    end
    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", checks - unknowns, unknowns);
    $finish;
  end

endmodule
