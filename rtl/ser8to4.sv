`timescale 1ps / 1fs

module ser8to4 (
  input  logic       clk_word,
  input  logic       clk_q,
  input  logic       rst_n,
  input  logic [7:0] word,
  output logic [3:0] nibble
);

  // word and its parity
  logic [7:0] held;
  logic parity, parity_seen;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      held <= 8'd0;
      parity <= 1'b0;
    end else begin
      held <= word;
      parity <= ~parity;
    end
  end

  // The falling edges of clk_q at 250 and 750 ps after clk_word rises take the low and high
  // halves. The rising edge at 1000 ps meets the next word, so the upper pair is staged on the
  // falling edge before it.
  logic first_half;
  logic [1:0] upper_staged;

  assign first_half = (parity != parity_seen);

  always_ff @(negedge clk_q or negedge rst_n) begin
    if (!rst_n) begin
      parity_seen <= 1'b0;
      nibble[1:0] <= 2'd0;
      upper_staged <= 2'd0;
    end else begin
      parity_seen <= parity;
      nibble[1:0] <= first_half ? held[1:0] : held[5:4];
      upper_staged <= first_half ? held[3:2] : held[7:6];
    end
  end

  always_ff @(posedge clk_q or negedge rst_n) begin
    if (!rst_n)
      nibble[3:2] <= 2'd0;
    else
      nibble[3:2] <= upper_staged;
  end

endmodule
