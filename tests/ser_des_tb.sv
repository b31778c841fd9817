`timescale 1ps / 1fs

module ser_des_tb;

  localparam int WORDS = 40;
  localparam real UI = 125.0;

  logic clk_word = 1'b0;
  logic clk_q = 1'b0;
  logic rst_n = 1'b0;
  logic [7:0] word = 8'd0;
  logic [3:0] nibble;
  logic [7:0] sent [WORDS];
  int slip_setting;
  int violations = 0;

  ser8to4 serialiser (.clk_word, .clk_q, .rst_n, .word, .nibble);

  always #500 clk_word = ~clk_word;

  initial begin
    #500;
    forever begin
      clk_q = 1'b1;
      #250 clk_q = 1'b0;
      #250;
    end
  end

  // host words
  initial begin
    for (int i = 0; i < WORDS; i++)
      sent[i] = 8'(i * 37 + 11) ^ 8'(i * i);
    #1700 rst_n = 1'b1;
    for (int i = 0; i < WORDS; i++) begin
      @(posedge clk_word);
      #100 word = sent[i];
      $display("sent %0d = %02h", i, sent[i]);
    end
  end

  // mux: d0 to d3 passed in the four UIs after each rising edge of clk_q, checked for stability across each UI
  logic serial = 1'b0;
  int mux_count = 0;

  always @(posedge clk_q) begin
    if (rst_n) begin
      for (int k = 0; k < 4; k++) begin
        logic first, middle;
        #1 first = nibble[k];
        #(UI / 2.0 - 1.0) middle = nibble[k];
        serial = middle;
        $display("mux_bit %0d = %0d", mux_count, middle);
        mux_count++;
        #(UI / 2.0 - 2.0);
        if (nibble[k] !== first || middle !== first)
          violations++;
        #1;
      end
    end
  end

  // receive side: slicer k samples the serial stream on rph k, rclk is rph1
  logic [3:0] q = 4'd0;
  logic rclk = 1'b0;
  logic enable_n = 1'b1;
  logic [7:0] received;
  logic received_valid;
  int received_count = 0;

  des4to8 deserialiser (.rclk, .enable_n, .q, .bit_slip(3'(slip_setting)), .word(received),
                        .word_valid(received_valid));

  initial begin
    if (!$value$plusargs("slip=%d", slip_setting)) begin
      $display("case arguments missing");
      $finish;
    end
    #1000 enable_n = 1'b0;
    #3000;
    @(posedge clk_q);
    #(UI * 0.75);
    enable_n = 1'b1;
    repeat (2 * WORDS - 12) begin
      for (int k = 0; k < 4; k++) begin
        q[k] = serial;
        if (k == 1) rclk = 1'b1;
        if (k == 3) rclk = 1'b0;
        #UI;
      end
    end
    $display("window_violations = %0d", violations);
    $finish;
  end

  always @(posedge rclk)
    if (received_valid) begin
      $display("received %0d = %02h", received_count, received);
      received_count++;
    end

endmodule
