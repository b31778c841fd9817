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
  // The first rph1 after the divider leaves reset comes before any rph3, so it completes no nibble.
  logic [1:0] lower;
  logic [15:0] history, incoming;
  logic second, primed;

  always_ff @(negedge rclk or negedge enable_n) begin
    if (!enable_n) begin
      lower <= 2'd0;
      primed <= 1'b0;
    end else begin
      lower <= q[1:0];
      primed <= 1'b1;
    end
  end

  // The word leaves before the rph1 edge that completes it, so rx_fifo takes it on that edge,
  // because the strobe gives no edge after a burst's last nibble.
  assign incoming = {q[3:2], lower, history[15:4]};
  assign word = 8'(incoming >> (5'd8 - {2'd0, bit_slip}));
  assign word_valid = second && primed;

  always_ff @(posedge rclk or negedge enable_n) begin
    if (!enable_n) begin
      history <= 16'd0;
      second <= 1'b0;
    end else if (primed) begin
      history <= incoming;
      second <= ~second;
    end
  end

endmodule
