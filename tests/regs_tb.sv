`timescale 1ps / 1fs

module regs_tb;
  import dunstrobe_map::*;

  localparam int DQS = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [7:0] address = 8'd0;
  logic write = 1'b0;
  logic [31:0] write_data = 32'd0;
  logic [31:0] read_data;
  logic mark_trained = 1'b0, trim_load = 1'b0;
  logic [DQS-1:0][3:0][4:0] trim_value = '0;
  logic profile, errors_clear, seed_load, command_valid, dram_vref_load;
  logic [3:0] votes, read_latency, write_latency, gate_delay;
  logic [6:0] seed;
  logic [1:0] command;
  logic [DQS-1:0][3:0][4:0] trim;
  logic [5:0] pu_code, pd_code, odt_code, dram_vref;
  logic odt_read, odt_write, trained;
  logic [8:0] tx_delay, rx_delay;
  logic [DQS-1:0][5:0] vref_read;
  logic [DQS-1:0][2:0] bit_slip;
  logic [DQS-1:0][1:0] write_offset;
  int checks = 0, failures = 0;

  regs #(.DQS(DQS)) dut (
    .clk, .rst_n, .address, .write, .write_data, .read_data,
    .busy(1'b1), .done(1'b0), .overflow(1'b0), .fail(8'h5a), .null_code(6'd37), .errors(16'd1234),
    .mark_trained, .trim_load, .trim_value,
    .profile, .votes, .write_latency, .seed, .errors_clear, .seed_load, .command_valid, .command,
    .dram_vref_load, .trim, .pu_code, .pd_code, .odt_code, .odt_read, .odt_write, .trained,
    .tx_delay, .rx_delay, .gate_delay, .read_latency, .dram_vref, .vref_read, .bit_slip, .write_offset
  );

  always #500 clk = ~clk;

  task automatic check(input string what, input logic [31:0] value, input logic [31:0] wanted);
    checks++;
    if (value !== wanted) begin
      failures++;
      $display("check failed: %s is %0h, expected %0h", what, value, wanted);
    end
  endtask

  task automatic put(input logic [7:0] where, input logic [31:0] value);
    @(negedge clk);
    address = where;
    write_data = value;
    write = 1'b1;
    @(negedge clk);
    write = 1'b0;
  endtask

  task automatic expect_read(input string what, input logic [7:0] where, input logic [31:0] wanted);
    address = where;
    #1;
    check(what, read_data, wanted);
  endtask

  initial begin
    #1600 rst_n = 1'b1;
    @(negedge clk);

    // reset values
    check("votes", votes, 15);
    check("long pu_code", pu_code, 32);
    check("long odt_read", odt_read, 1);
    check("long odt_write", odt_write, 1);
    check("vref_read of DQ 7", vref_read[7], 20);
    check("trim of DQ 3 slicer 2", trim[3][2], 16);
    check("seed", seed, 7'h7f);
    expect_read("fail read back", FAIL, 32'h5a);
    expect_read("null code read back", CALIBRATION, 37);
    expect_read("errors read back", ERRORS, 1234);
    expect_read("short codes at reset", CODES | SHORT, {10'd0, 6'd32, 2'd0, 6'd16, 2'd0, 6'd16});

    // profile registers
    put(CODES, {10'd0, 6'd31, 2'd0, 6'd30, 2'd0, 6'd29});
    put(CODES | SHORT, {10'd0, 6'd31, 2'd0, 6'd15, 2'd0, 6'd14});
    put(TX_DELAY | SHORT, 32'd300);
    put(LANE + 8'd5, {21'd0, 3'd6, 2'd0, 6'd27});
    put(LANE + 8'd5 | SHORT, {21'd0, 3'd2, 2'd0, 6'd33});
    check("long pu_code", pu_code, 29);
    check("long pd_code", pd_code, 30);
    check("long tx_delay", tx_delay, 0);
    check("long vref of DQ 5", vref_read[5], 27);
    check("long slip of DQ 5", bit_slip[5], 6);
    put(CONTROL, 32'h31);
    check("profile", profile, 1);
    check("votes", votes, 3);
    check("short pu_code", pu_code, 14);
    check("short pd_code", pd_code, 15);
    check("short odt_code", odt_code, 31);
    check("short odt_write", odt_write, 0);
    check("short tx_delay", tx_delay, 300);
    check("short vref of DQ 5", vref_read[5], 33);
    check("short slip of DQ 5", bit_slip[5], 2);
    expect_read("long lane read back", LANE + 8'd5, {21'd0, 3'd6, 2'd0, 6'd27});
    put(LANE + 8'd4 | SHORT, {18'd0, 2'd3, 1'b0, 3'd1, 2'd0, 6'd40});
    check("short write offset of DQ 4", write_offset[4], 3);

    // trained flag of the selected profile only
    @(negedge clk) mark_trained = 1'b1;
    @(negedge clk) mark_trained = 1'b0;
    check("short trained", trained, 1);
    put(CONTROL, 32'hf0);
    check("long not trained", trained, 0);

    // trims
    trim_value = '0;
    trim_value[6][1] = 5'd9;
    @(negedge clk) trim_load = 1'b1;
    @(negedge clk) trim_load = 1'b0;
    check("loaded trim", trim[6][1], 9);
    put(TRIM + 8'd2, {12'd0, 5'd1, 5'd2, 5'd3, 5'd4});
    check("written trim of DQ 2 slicer 0", trim[2][0], 4);
    check("written trim of DQ 2 slicer 3", trim[2][3], 1);

    // command pulse
    fork
      put(COMMAND, 32'h103);
      begin
        @(posedge command_valid);
        check("command", command, 3);
        check("vref load with the command", dram_vref_load, 1);
        @(negedge clk);
        @(negedge clk);
        check("command one cycle", command_valid, 0);
      end
    join

    // edge registers of each profile, with the read VREF's floor flag
    put(VREF_EDGES + 8'd3 | SHORT, {16'd0, 1'b1, 1'b0, 6'd35, 2'd0, 6'd0});
    put(DRAM_EDGES + 8'd6, {18'd0, 6'd48, 2'd0, 6'd27});
    expect_read("short VREF edges with the floor flag", VREF_EDGES + 8'd3 | SHORT, 32'h8000 | (35 << 8));
    expect_read("long VREF edges kept", VREF_EDGES + 8'd3, 0);
    expect_read("long DRAM VREF edges", DRAM_EDGES + 8'd6, (48 << 8) | 27);
    expect_read("short DRAM VREF edges kept", DRAM_EDGES + 8'd6 | SHORT, 0);

    // an address past the DQs reads zero and writes nothing
    put(LANE + 8'd9, 32'h7ff);
    expect_read("lane past the DQs", LANE + 8'd9, 0);

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
