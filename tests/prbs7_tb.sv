`timescale 1ps / 1fs

module prbs7_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic load = 1'b0, advance = 1'b0, check_clear = 1'b0, check_valid = 1'b0;
  logic [6:0] seed;
  logic [7:0] word, check_word;
  logic [15:0] errors;
  logic [7:0] sent [64];
  int flip_bit;

  prbs7 dut (.*);

  always #500 clk = ~clk;

  task automatic step();
    @(posedge clk);
    #1;
  endtask

  initial begin
    if (!$value$plusargs("seed=%h", seed) || !$value$plusargs("flip=%d", flip_bit)) begin
      $display("case arguments missing");
      $finish;
    end
    repeat (2) step();
    rst_n = 1'b1;
    load = 1'b1;
    step();
    load = 1'b0;

    // generator
    advance = 1'b1;
    for (int i = 0; i < 64; i++) begin
      sent[i] = word;
      $display("word %0d = %02h", i, word);
      step();
    end
    for (int i = 64; i < 127; i++)
      step();
    advance = 1'b0;
    $display("after_period = %02h", word);

    // checker on the words sent, one bit flipped if asked
    check_clear = 1'b1;
    step();
    check_clear = 1'b0;
    check_valid = 1'b1;
    for (int i = 0; i < 64; i++) begin
      check_word = sent[i];
      if (flip_bit >= 0 && i == flip_bit / 8)
        check_word[flip_bit % 8] = ~check_word[flip_bit % 8];
      step();
    end
    check_valid = 1'b0;
    step();
    $display("errors = %0d", errors);

    // a stuck-low input
    check_clear = 1'b1;
    step();
    check_clear = 1'b0;
    check_valid = 1'b1;
    check_word = 8'd0;
    repeat (3) step();
    check_valid = 1'b0;
    step();
    $display("stuck_errors = %0d", errors);
    $finish;
  end

endmodule
