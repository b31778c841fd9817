`timescale 1ps / 1fs

module ctrl_harness;
  import dunstrobe_map::*;

  localparam int DQS = 8;
  localparam int READS = 64;
  localparam int WRITES = 16;

  logic rclk, gated_strobe;
  logic [DQS-1:0][3:0] slicer_q;
  logic cal_q;
  int cycles = 0;
  int profile = 0;
  int latency = 4;
  real trained_at;

  `include "model/ctrl_instance.svh"
  dunstrobe_model #(.DQS(DQS)) model (.*);

  // rising edges of clk_word from reset's release to the fall of vref_dac's precharge, that edge included
  int precharge_edges = 0;
  bit precharge_released = 0;

  always @(posedge clk_word)
    if (rst_n === 1'b1 && !precharge_released)
      precharge_edges++;

  always @(negedge vref_precharge)
    if (rst_n === 1'b1 && !precharge_released) begin
      precharge_released = 1;
      $display("ctrl_precharge_release_cycles = %0d", precharge_edges);
    end

  task automatic fetch(input logic [7:0] where, output logic [31:0] value);
    reg_addr = where;
    @(negedge clk_word);
    @(negedge clk_word);
    value = reg_rdata;
  endtask

  task automatic show(input string name, input logic [7:0] where);
    logic [31:0] value;
    fetch(where, value);
    $display("%s = %0d", name, value);
  endtask

  initial begin
    void'($value$plusargs("profile=%d", profile));
    void'($value$plusargs("latency=%d", latency));
    #100 rst_n = 1'b0;
    #2000 rst_n = 1'b1;
    wait (model.tables.loaded == 1);
    put(LATENCY, latency);
    put(CONTROL, 32'hf0 | profile);
    @(negedge clk_word) train = 1'b1;
    @(negedge clk_word) train = 1'b0;
    while (!done && cycles < 200000) begin
      @(negedge clk_word);
      cycles++;
    end
    trained_at = $realtime;
    $display("ctrl_training_us = %0.3f", cycles * 1e-3);
    show("ctrl_done", STATUS);
    show("ctrl_fail", FAIL);
    show("ctrl_codes", CODES | (profile ? SHORT : 0));
    show("ctrl_tx_delay", TX_DELAY | (profile ? SHORT : 0));
    show("ctrl_rx_delay", RX_DELAY | (profile ? SHORT : 0));
    show("ctrl_gate_delay", GATE_DELAY | (profile ? SHORT : 0));
    show("ctrl_dram_vref", DRAM_VREF | (profile ? SHORT : 0));
    for (int d = 0; d < DQS; d++) begin
      logic [31:0] value;
      fetch(LANE + 8'(d) + (profile ? SHORT : 0), value);
      $display("ctrl_vref_read_%0d = %0d", d, value[5:0]);
      $display("ctrl_bit_slip_%0d = %0d", d, value[10:8]);
      $display("ctrl_write_offset_%0d = %0d", d, value[13:12]);
      fetch(TRIM + 8'(d), value);
      $display("ctrl_trim_%0d = %0d", d, value[19:0]);
      fetch(WRITE_EDGES + 8'(d) + (profile ? SHORT : 0), value);
      $display("ctrl_write_left_%0d = %0d", d, value[8:0]);
      $display("ctrl_write_right_%0d = %0d", d, value[24:16]);
      fetch(DRAM_EDGES + 8'(d) + (profile ? SHORT : 0), value);
      $display("ctrl_dram_low_%0d = %0d", d, value[5:0]);
      $display("ctrl_dram_high_%0d = %0d", d, value[13:8]);
      fetch(DELAY_EDGES + 8'(d) + (profile ? SHORT : 0), value);
      $display("ctrl_read_left_%0d = %0d", d, value[8:0]);
      $display("ctrl_read_right_%0d = %0d", d, value[24:16]);
      fetch(VREF_EDGES + 8'(d) + (profile ? SHORT : 0), value);
      $display("ctrl_vref_low_%0d = %0d", d, value[5:0]);
      $display("ctrl_vref_high_%0d = %0d", d, value[13:8]);
      $display("ctrl_vref_floor_%0d = %0d", d, value[15]);
    end

    // read bursts of the DRAM's own PRBS7 against the logic's checker
    put(ERRORS, 32'd0);
    for (int k = 0; k < READS; k++) begin
      put(COMMAND, 32'd3);
      repeat (20) @(negedge clk_word);
    end
    show("ctrl_read_errors", ERRORS);
    $display("ctrl_read_bits = %0d", READS * 16 * DQS);

    // host bursts of PRBS7 written into the DRAM's FIFO and read back, a missing word counting all its bits
    begin
      logic [6:0] state;
      logic [DQS-1:0][7:0] sent [2];
      logic [7:0] got, want;
      int wrong, words;
      state = 7'h35;
      wrong = 0;
      for (int k = 0; k < WRITES; k++) begin
        for (int w = 0; w < 2; w++)
          for (int d = 0; d < DQS; d++) begin
            for (int i = 0; i < 8; i++) begin
              want[i] = state[6] ^ state[5];
              state = {state[5:0], want[i]};
            end
            sent[w][d] = want;
          end
        put(COMMAND, 32'd1);
        for (int w = 0; w < 2; w++) begin
          write_word = sent[w];
          write_valid = 1'b1;
          @(negedge clk_word);
        end
        write_valid = 1'b0;
        write_word = '0;
        repeat (8) @(negedge clk_word);
        put(COMMAND, 32'd2);
        words = 0;
        repeat (30) begin
          @(negedge clk_word);
          if (read_valid) begin
            if (words < 2)
              for (int d = 0; d < DQS; d++) begin
                got = read_word[d];
                want = sent[words][d];
                for (int i = 0; i < 8; i++)
                  wrong += (got[i] !== want[i]);
              end
            words++;
          end
        end
        if (words < 2)
          wrong += (2 - words) * 8 * DQS;
        else if (words > 2)
          wrong += 8 * DQS;
      end
      $display("ctrl_write_errors = %0d", wrong);
      $display("ctrl_write_bits = %0d", WRITES * 16 * DQS);
    end
    $finish;
  end

endmodule
