`timescale 1ps / 1fs

module read_gate_tb;

  localparam real UI = 125.0;
  localparam logic [15:0] BURST = 16'ha5c3;

  logic clk_word = 1'b0;
  logic clk_q = 1'b0;
  logic rst_n;
  logic read = 1'b0;
  logic strobe = 1'b0;
  logic line = 1'b0;
  logic rclk = 1'b0;
  logic gate, div_rstb, running, counted;
  logic [3:0] q = 4'd0;
  logic [7:0] word;
  logic word_valid;
  logic [7:0] read_data;
  logic empty, overflow;

  int toggles, missing;
  real toggle_spacing [6] = '{40.0, 95.0, 60.0, 130.0, 75.0, 110.0};
  real lead_ui, line_ps;

  always #500 clk_word = ~clk_word;
  always #250 clk_q = ~clk_q;

  read_gate reader (
    .clk_word,
    .clk_q,
    .rst_n,
    .read,
    .position(7'd38),
    .hold(1'b0),
    .gated_strobe(strobe && gate),
    .rclk,
    .gate,
    .div_rstb,
    .running,
    .counted
  );

  des4to8 deserialiser (
    .rclk,
    .enable_n(div_rstb),
    .q,
    .bit_slip(3'd0),
    .word,
    .word_valid
  );

  rx_fifo #(.WIDTH(8)) fifo (
    .write_clk(rclk),
    .read_clk(clk_word),
    .rst_n,
    .write(word_valid && running),
    .write_data(word),
    .read(1'b1),
    .read_data,
    .empty,
    .overflow
  );

  // receive delay line and divider, each edge of the line giving the next phase
  int phase = 0;
  int divider_edges = 0;

  always @(strobe or gate)
    line <= #(line_ps) strobe && gate;

  always @(negedge div_rstb) begin
    phase = 0;
    rclk = 1'b0;
  end

  always @(line)
    if (div_rstb) begin
      q[phase % 4] <= #20 (phase < 16) ? BURST[phase] : 1'b0;
      if (phase % 4 == 1) rclk = 1'b1;
      if (phase % 4 == 3) rclk = 1'b0;
      phase++;
      divider_edges++;
    end

  // the DRAM's strobe from the opening: preamble edge, data edges, postamble held low, release and toggles
  real opened_at, first_edge_at, release_at, closed_at, reset_at;
  logic closed_by_count = 1'b0;

  always @(posedge reader.window) begin
    opened_at = $realtime;
    first_edge_at = opened_at + lead_ui * UI;
    release_at = first_edge_at + 21.0 * UI;
    #(lead_ui * UI);
    for (int k = 0; k < 18 - missing; k++) begin
      strobe = (k % 2 == 0);
      #(UI);
    end
    #(release_at - $realtime);
    for (int k = 0; k < toggles; k++) begin
      #(toggle_spacing[k % 6]);
      strobe = ~strobe;
    end
  end

  always @(negedge gate) begin
    closed_at = $realtime;
    closed_by_count = reader.ended;
  end

  always @(negedge div_rstb)
    if (rst_n) reset_at = $realtime;

  int words = 0;
  logic [7:0] received [4];

  always @(posedge clk_word)
    if (rst_n && !empty) begin
      if (words < 4) received[words] = read_data;
      words++;
    end

  initial begin
    if (!$value$plusargs("toggles=%d", toggles) || !$value$plusargs("missing=%d", missing)
        || !$value$plusargs("lead_ui=%f", lead_ui) || !$value$plusargs("line_ps=%f", line_ps)
        || toggles < 0 || toggles > 6 || toggles % 2 != 0 || missing < 0 || missing > 4) begin
      $display("case arguments missing");
      $finish;
    end
    #100 rst_n = 1'b0;
    #2000 rst_n = 1'b1;
    @(negedge clk_word) read = 1'b1;
    @(negedge clk_word) read = 1'b0;
    repeat (30) @(negedge clk_word);
    $display("words = %0d", words);
    for (int w = 0; w < words && w < 4; w++)
      $display("word %0d = %02x", w, received[w]);
    $display("counted = %0d", counted);
    $display("closed_by_count = %0d", closed_by_count);
    $display("divider_edges = %0d", divider_edges);
    $display("open_ps = %0.1f", closed_at - opened_at);
    $display("close_after_first_edge_ui = %0.2f", (closed_at - first_edge_at) / UI);
    $display("close_before_release_ps = %0.1f", release_at - closed_at);
    $display("reset_after_close_ps = %0.1f", reset_at - closed_at);
    $display("divider_running = %0d", div_rstb);
    $finish;
  end

endmodule
