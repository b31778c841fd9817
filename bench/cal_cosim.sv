`timescale 1ps / 1fs

module cal_cosim (
  input  logic [3:0]  inputs,
  output logic [25:0] outputs
);

  logic clk, rst_n, start, comparator;
  logic [5:0] dac_code, trial_code, null_code, pu_code, pd_code;
  logic select_null, select_up, select_down, busy, done;
  logic [3:0] fail;
  logic select_slicers, trim_load;
  logic [7:0][3:0][4:0] trim_trial, trim_result;
  realtime start_time;

  assign {clk, rst_n, start, comparator} = inputs;
  // the ivlng shim passes at most 32 bits a port, so the result codes leave by the log
  assign outputs = {select_null, select_up, select_down, dac_code, trial_code, pu_code,
                    busy, done, fail[2:0]};

  cal_engine engine (
    .clk, .rst_n, .start, .votes(4'd1), .comparator,
    .dac_code, .trial_code, .select_null, .select_up, .select_down,
    .null_code, .pu_code, .pd_code, .busy, .done, .fail,
    .null_slicers(1'b0), .select_slicers, .word_valid(1'b0), .words('0),
    .trim_trial, .trim_result, .trim_load
  );

  // results as name = value lines for the bench to read from the ngspice log
  always @(posedge busy) start_time = $realtime;

  always @(posedge done) begin
    $display("engine_null_code = %0d", null_code);
    $display("engine_pu_code = %0d", pu_code);
    $display("engine_pd_code = %0d", pd_code);
    $display("engine_fail = %0d", fail[2:0]);
    $display("engine_calibration_ns = %0.3f", ($realtime - start_time) / 1000.0);
  end

endmodule
