`timescale 1ps / 1fs

package dunstrobe_map;

  // global registers
  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] STATUS = 8'h01;
  localparam logic [7:0] FAIL = 8'h02;
  localparam logic [7:0] CALIBRATION = 8'h03;
  localparam logic [7:0] COMMAND = 8'h04;
  localparam logic [7:0] LATENCY = 8'h05;
  localparam logic [7:0] PATTERN = 8'h06;
  localparam logic [7:0] ERRORS = 8'h07;
  localparam logic [7:0] TRIM = 8'h08;

  // per-profile registers, long at these offsets and short at offset plus SHORT
  localparam logic [7:0] CODES = 8'h10;
  localparam logic [7:0] TX_DELAY = 8'h11;
  localparam logic [7:0] RX_DELAY = 8'h12;
  localparam logic [7:0] GATE_DELAY = 8'h13;
  localparam logic [7:0] MODE = 8'h14;
  localparam logic [7:0] DRAM_VREF = 8'h15;
  localparam logic [7:0] LANE = 8'h20;
  localparam logic [7:0] DELAY_EDGES = 8'h30;
  localparam logic [7:0] VREF_EDGES = 8'h40;
  localparam logic [7:0] WRITE_EDGES = 8'h50;
  localparam logic [7:0] DRAM_EDGES = 8'h60;
  localparam logic [7:0] SHORT = 8'h80;

  // fail flags
  localparam int FAIL_NULL = 0;
  localparam int FAIL_PULLUP = 1;
  localparam int FAIL_PULLDOWN = 2;
  localparam int FAIL_SLICERS = 3;
  localparam int FAIL_GATE = 4;
  localparam int FAIL_READ = 5;
  localparam int FAIL_WRITE = 6;
  localparam int FAIL_TIMEOUT = 7;

  // x^7 + x^6 + 1, the seed giving the first seven bits, bit 0 first on the wire
  function automatic logic [15:0] prbs_burst(logic [6:0] seed);
    logic [15:0] bits;
    bits[6:0] = seed;
    for (int i = 7; i < 16; i++)
      bits[i] = bits[i - 6] ^ bits[i - 7];
    return bits;
  endfunction

  // the sixteen bits that follow seven earlier ones, the latest in bit 0, and the seven that end them
  function automatic logic [15:0] prbs_after(logic [6:0] earlier);
    logic [6:0] state;
    logic [15:0] bits;
    state = earlier;
    for (int i = 0; i < 16; i++) begin
      bits[i] = state[6] ^ state[5];
      state = {state[5:0], bits[i]};
    end
    return bits;
  endfunction

  function automatic logic [6:0] prbs_advance(logic [6:0] earlier);
    logic [15:0] bits;
    bits = prbs_after(earlier);
    return {bits[9], bits[10], bits[11], bits[12], bits[13], bits[14], bits[15]};
  endfunction

endpackage
