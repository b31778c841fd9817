`timescale 1ps / 1fs

module des4to8 (
  input  logic       rclk,
  input  logic       enable_n,
  input  logic [3:0] q,
  input  logic [2:0] bit_slip,
  output logic [7:0] word,
  output logic       word_valid
);

  // q1 and q0 on rph3, q3 and q2 on the next rph1
  logic [1:0] lower;
  logic [15:0] history;
  logic second;

  always_ff @(negedge rclk or negedge enable_n) begin
    if (!enable_n)
      lower <= 2'd0;
    else
      lower <= q[1:0];
  end

  // nibbles into words, oldest bit lowest
  always_ff @(posedge rclk or negedge enable_n) begin
    if (!enable_n) begin
      history <= 16'd0;
      second <= 1'b0;
      word <= 8'd0;
      word_valid <= 1'b0;
    end else begin
      history <= {q[3:2], lower, history[15:4]};
      second <= ~second;
      word_valid <= second;
      if (second)
        word <= 8'({q[3:2], lower, history[15:4]} >> (5'd8 - {2'd0, bit_slip}));
    end
  end

endmodule
