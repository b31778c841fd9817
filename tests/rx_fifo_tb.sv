`timescale 1ps / 1fs

module rx_fifo_tb;

  logic write_clk = 1'b0;
  logic read_clk = 1'b0;
  logic rst_n = 1'b0;
  logic write = 1'b0, read = 1'b0;
  logic [15:0] write_data = 16'd0;
  logic [15:0] read_data;
  logic empty, overflow;
  int write_period, burst;
  int checks = 0, failures = 0;
  int written = 0, got = 0;
  logic [15:0] expected [$];

  rx_fifo #(.WIDTH(16)) dut (.*);

  always #500 read_clk = ~read_clk;

  task automatic check(input string what, input int value, input int wanted);
    checks++;
    if (value !== wanted) begin
      failures++;
      $display("check failed: %s is %0d, expected %0d", what, value, wanted);
    end
  endtask

  // Gray pointers change one bit an edge
  logic [2:0] last_write_gray = 3'd0;
  int gray_steps = 0;

  always @(posedge write_clk) begin
    logic [2:0] change;
    #1;
    change = dut.write_gray ^ last_write_gray;
    if (rst_n && (change & (change - 3'd1)) != 3'd0)
      gray_steps++;
    last_write_gray = dut.write_gray;
  end

  // reader
  always @(posedge read_clk) begin
    if (read && !empty) begin
      logic [15:0] wanted;
      wanted = expected.pop_front();
      check("word order", read_data, wanted);
      got++;
    end
  end

  initial begin
    if (!$value$plusargs("write_period=%d", write_period) || !$value$plusargs("burst=%d", burst)) begin
      $display("case arguments missing");
      $finish;
    end
    fork
      forever #(write_period / 2.0) write_clk = ~write_clk;
    join_none
    #2100 rst_n = 1'b1;
    @(negedge read_clk);
    check("empty after reset", empty, 1);
    check("no overflow after reset", overflow, 0);

    // bursts of words every other write edge, read side always reading
    read = 1'b1;
    repeat (burst) begin
      @(posedge write_clk);
      #10;
      write = 1'b1;
      write_data = 16'(written * 97 + 5);
      expected.push_back(write_data);
      written++;
      @(posedge write_clk);
      #10;
      write = 1'b0;
    end
    #20000;
    check("every word read", got, written);
    check("no overflow while read", overflow, 0);
    check("gray steps of more than one bit", gray_steps, 0);

    // with the reader stopped the fifo takes four words and flags the fifth
    read = 1'b0;
    repeat (5) begin
      @(posedge write_clk);
      #10;
      write = 1'b1;
      write_data = 16'(written * 97 + 5);
      if (expected.size() < 4) expected.push_back(write_data);
      written++;
    end
    @(posedge write_clk);
    #10 write = 1'b0;
    #10000;
    check("overflow on the fifth word", overflow, 1);
    read = 1'b1;
    #10000;
    check("four words kept", got, written - 1);
    check("empty after draining", empty, 1);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
