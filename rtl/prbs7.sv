`timescale 1ps / 1fs

module prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  seed,
  input  logic        advance,
  output logic [7:0]  word,
  input  logic        check_clear,
  input  logic        check_valid,
  input  logic [7:0]  check_word,
  output logic [15:0] errors
);

  // the next fifteen bits from the next seven
  function automatic logic [14:0] extend(logic [6:0] head);
    logic [14:0] bits;
    bits[6:0] = head;
    for (int i = 7; i < 15; i++)
      bits[i] = bits[i - 6] ^ bits[i - 7];
    return bits;
  endfunction

  // generator
  logic [6:0] state;
  logic [14:0] ahead;

  assign ahead = extend(state);
  assign word = ahead[7:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= 7'h7f;
    else if (load)
      state <= (seed == 7'd0) ? 7'h7f : seed;
    else if (advance)
      state <= ahead[14:8];
  end

  // self-synchronising checker
  logic [6:0] history;
  logic [2:0] seen;
  logic [14:0] window;
  logic [3:0] word_errors;

  assign window = {check_word, history};

  always_comb begin
    word_errors = 4'd0;
    if (window == 15'd0) begin
      word_errors = 4'd8;
    end else begin
      for (int i = 0; i < 8; i++)
        if ({1'b0, seen} + 4'(i) >= 4'd7 && (window[i + 7] ^ window[i + 1] ^ window[i]))
          word_errors = word_errors + 4'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= 7'd0;
      seen <= 3'd0;
      errors <= 16'd0;
    end else if (check_clear) begin
      history <= 7'd0;
      seen <= 3'd0;
      errors <= 16'd0;
    end else if (check_valid) begin
      history <= check_word[7:1];
      seen <= 3'd7;
      errors <= (errors > 16'hffff - 16'd8) ? 16'hffff : errors + {12'd0, word_errors};
    end
  end

endmodule
