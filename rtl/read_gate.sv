`timescale 1ps / 1fs

module read_gate #(
  parameter int EDGES = 18,
  parameter int DEADLINE_QUARTERS = 11,
  parameter int SETTLE_CYCLES = 3,
  parameter int DRAIN_CYCLES = 6
) (
  input  logic       clk_word,
  input  logic       clk_q,
  input  logic       rst_n,
  input  logic       read,
  input  logic [6:0] position,
  input  logic       hold,
  input  logic       gated_strobe,
  input  logic       rclk,
  output logic       gate,
  output logic       div_rstb,
  output logic       running,
  output logic       counted
);

  localparam int RISES = EDGES / 2;
  // The window's last quarter is held one quarter longer by the serialiser output that carries it.
  localparam int CLOSE_QUARTERS = DEADLINE_QUARTERS - 1;
  // rph1 edges of a burst: the first, which completes no nibble, and one a nibble after it
  localparam int NIBBLE_EDGES = (EDGES - 2) / 4 + 1;

  typedef enum logic [2:0] {CLOSED, WAITING, OPEN, SETTLING, DRAINING} gate_state_t;

  gate_state_t state;
  logic [3:0] wait_words;
  logic [1:0] open_quarter, close_quarter, close_words;
  logic [2:0] settle_left;
  logic [3:0] drain_left;
  logic armed, divider_run;
  logic ended, ended_meta, ended_sync;
  logic finished, finished_meta, finished_sync;
  logic [3:0] gate_edges;
  logic [3:0] gate_nibble;
  logic window;
  logic [3:0] close_at;

  assign close_at = 4'(open_quarter) + 4'(CLOSE_QUARTERS);

  // opening, deadline and the divider's reset
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      state <= CLOSED;
      wait_words <= 4'd0;
      open_quarter <= 2'd0;
      close_quarter <= 2'd0;
      close_words <= 2'd0;
      settle_left <= 3'd0;
      drain_left <= 4'd0;
      armed <= 1'b0;
      divider_run <= 1'b0;
      counted <= 1'b0;
    end else begin
      if (armed && ended_sync)
        counted <= 1'b1;
      case (state)
        CLOSED: begin
          if (read && !hold) begin
            state <= WAITING;
            wait_words <= position[6:3];
            open_quarter <= position[2:1];
            armed <= 1'b1;
            counted <= 1'b0;
          end
        end

        // The count's reset and the divider's are released a word ahead of the opening, while the
        // gate still blocks the strobe, so no edge meets either release.
        WAITING: begin
          if (wait_words == 4'd0) begin
            state <= OPEN;
            divider_run <= 1'b1;
            close_words <= 2'(close_at[3:2] - 4'd1);
            close_quarter <= close_at[1:0];
          end else begin
            wait_words <= wait_words - 4'd1;
          end
        end

        OPEN: begin
          if (close_words == 2'd0) begin
            state <= SETTLING;
            settle_left <= 3'(SETTLE_CYCLES);
          end else begin
            close_words <= close_words - 2'd1;
          end
        end

        // A count that has not ended by its deadline never will, since the closed gate passes no
        // more edges, so the divider and des4to8 are reset at once and the point fails.
        SETTLING: begin
          if (settle_left != 3'd0) begin
            settle_left <= settle_left - 3'd1;
          end else if (ended_sync) begin
            state <= DRAINING;
            drain_left <= 4'(DRAIN_CYCLES);
          end else begin
            state <= CLOSED;
            armed <= 1'b0;
            divider_run <= 1'b0;
          end
        end

        // the edges inside the delay line deliver the last word before rx_div is reset
        DRAINING: begin
          drain_left <= drain_left - 4'd1;
          if (finished_sync || drain_left == 4'd0) begin
            state <= CLOSED;
            armed <= 1'b0;
            divider_run <= 1'b0;
          end
        end

        default: state <= CLOSED;
      endcase
      if (hold) begin
        state <= CLOSED;
        armed <= 1'b0;
        divider_run <= 1'b0;
      end
    end
  end

  // The window is placed to a quarter word (2 UI) by the clk_q edge that launches it: the gate
  // serialiser's bits 0, 2, 4 and 6 leave on the edges 250, 500, 750 and 1000 ps after the word,
  // and the window is the OR of its two outputs that carry them.
  always_comb begin
    gate_edges = 4'b0000;
    for (int k = 0; k < 4; k++) begin
      if (hold)
        gate_edges[k] = 1'b1;
      else if (state == WAITING && wait_words == 4'd0)
        gate_edges[k] = (k >= int'(open_quarter));
      else if (state == OPEN && close_words == 2'd0)
        gate_edges[k] = (k < int'(close_quarter));
      else if (state == OPEN)
        gate_edges[k] = 1'b1;
    end
  end

  ser8to4 gate_serialiser (
    .clk_word,
    .clk_q,
    .rst_n,
    .word({1'b0, gate_edges[3], 1'b0, gate_edges[2], 1'b0, gate_edges[1], 1'b0, gate_edges[0]}),
    .nibble(gate_nibble)
  );

  assign window = gate_nibble[0] | gate_nibble[2];

  // count of the burst's strobe edges, clocked by the strobe that passes the gate
  // The count is safe at both ends of the burst. Its reset is released while the gate is still
  // closed, and the gate opens in the static low preamble, so its first clock is the preamble's
  // rising edge and no runt. It ends on the burst's last edge, which falls, and the gate then
  // closes with the strobe low in the postamble, so the closing cuts no pulse and gives neither the
  // count nor the delay line an edge. The window must still be open at that edge, so a falling
  // edge cut by the deadline itself does not end the count.
  logic [3:0] rises;

  always_ff @(posedge gated_strobe or negedge armed) begin
    if (!armed)
      rises <= 4'd0;
    else if (rises != 4'(RISES))
      rises <= rises + 4'd1;
  end

  always_ff @(negedge gated_strobe or negedge armed) begin
    if (!armed)
      ended <= 1'b0;
    else if (rises == 4'(RISES) && window)
      ended <= 1'b1;
  end

  assign gate = window && !ended;
  assign div_rstb = divider_run || hold;

  // run state of the divider, from its reset's release to the rph1 that completes the last nibble
  logic [2:0] nibble_edges;

  always_ff @(posedge rclk or negedge div_rstb) begin
    if (!div_rstb)
      nibble_edges <= 3'd0;
    else if (nibble_edges != 3'(NIBBLE_EDGES))
      nibble_edges <= nibble_edges + 3'd1;
  end

  assign finished = (nibble_edges == 3'(NIBBLE_EDGES));
  assign running = hold || !finished;

  // strobe-domain flags to clk_word
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      ended_meta <= 1'b0;
      ended_sync <= 1'b0;
      finished_meta <= 1'b0;
      finished_sync <= 1'b0;
    end else begin
      ended_meta <= ended;
      ended_sync <= ended_meta;
      finished_meta <= finished && divider_run;
      finished_sync <= finished_meta;
    end
  end

endmodule
