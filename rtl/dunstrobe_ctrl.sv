`timescale 1ps / 1fs

module dunstrobe_ctrl
  import dunstrobe_map::*;
#(
  parameter int DQS = 8
) (
  input  logic                       clk_word,
  input  logic                       clk_q,
  input  logic                       rst_n,

  input  logic [7:0]                 reg_addr,
  input  logic                       reg_write,
  input  logic [31:0]                reg_wdata,
  output logic [31:0]                reg_rdata,
  input  logic                       train,
  output logic                       busy,
  output logic                       done,

  input  logic [DQS-1:0][7:0]        write_word,
  input  logic                       write_valid,
  output logic [DQS-1:0][7:0]        read_word,
  output logic                       read_valid,

  output logic [DQS-1:0][3:0]        dq_nibble,
  output logic [3:0]                 dqs_nibble,
  output logic                       drive_en,
  output logic                       odt_on,
  output logic [5:0]                 pu_code,
  output logic [5:0]                 pd_active,
  output logic [8:0]                 tx_delay,
  output logic [8:0]                 rx_delay,
  output logic [DQS-1:0][5:0]        vref_read,
  output logic                       vref_precharge,
  output logic [DQS-1:0][3:0][4:0]   slicer_trim,
  output logic                       rx_short,
  output logic                       gate,
  output logic                       div_rstb,
  output logic                       loopback,
  input  logic                       rclk,
  input  logic                       gated_strobe,
  input  logic [DQS-1:0][3:0]        slicer_q,

  output logic                       cal_null,
  output logic                       cal_up,
  output logic                       cal_down,
  output logic [5:0]                 cal_dac_code,
  output logic [5:0]                 cal_trial,
  input  logic                       cal_q,

  output logic [1:0]                 dram_command,
  output logic                       dram_vref_write,
  output logic [5:0]                 dram_vref,
  output logic                       dram_odt
);

  localparam int GATE_WORDS = 4;

  logic [DQS-1:0][7:0] pattern;
  logic [DQS-1:0][15:0] lane_errors;
  logic [15:0] errors;
  logic fifo_overflow;

  // registers
  logic profile, errors_clear, host_command_valid, host_vref_load, trained, seed_load;
  logic [5:0] profile_pu_code;
  logic [3:0] votes, read_latency_reg, write_latency, gate_delay_reg;
  logic [6:0] seed;
  logic [1:0] host_command;
  logic [DQS-1:0][3:0][4:0] trim_reg;
  logic [5:0] pd_code, odt_code;
  logic odt_read, odt_write;
  logic [8:0] tx_delay_reg, rx_delay_reg;
  logic [5:0] dram_vref_reg;
  logic training;
  logic [DQS-1:0][5:0] vref_reg;
  logic [DQS-1:0][2:0] bit_slip_reg;
  logic [DQS-1:0][1:0] write_offset_reg, train_write_offset;
  logic [31:0] register_data;

  logic train_write;
  logic [7:0] train_address;
  logic [31:0] train_data;
  logic mark_trained;
  logic [7:0] fail;

  logic [5:0] null_code, cal_pu, cal_pd;
  logic [3:0] cal_fail;
  logic cal_start, cal_done, select_slicers, trim_load;
  logic [DQS-1:0][3:0][4:0] trim_trial, trim_result;

  regs #(.DQS(DQS)) registers (
    .clk(clk_word),
    .rst_n,
    .address(train_write ? train_address : reg_addr),
    .write(train_write || (reg_write && !busy)),
    .write_data(train_write ? train_data : reg_wdata),
    .read_data(register_data),
    .busy,
    .done,
    .overflow(fifo_overflow),
    .fail,
    .null_code,
    .errors,
    .mark_trained,
    .trim_load,
    .trim_value(trim_result),
    .profile,
    .votes,
    .write_latency,
    .seed,
    .errors_clear,
    .seed_load,
    .command_valid(host_command_valid),
    .command(host_command),
    .dram_vref_load(host_vref_load),
    .trim(trim_reg),
    .pu_code(profile_pu_code),
    .pd_code,
    .odt_code,
    .odt_read,
    .odt_write,
    .trained,
    .tx_delay(tx_delay_reg),
    .rx_delay(rx_delay_reg),
    .gate_delay(gate_delay_reg),
    .read_latency(read_latency_reg),
    .dram_vref(dram_vref_reg),
    .vref_read(vref_reg),
    .bit_slip(bit_slip_reg),
    .write_offset(write_offset_reg)
  );

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n)
      reg_rdata <= 32'd0;
    else
      reg_rdata <= register_data;
  end

  // calibration and training
  logic train_command_valid, pattern_load, pattern_advance, train_word_valid;
  logic [1:0] train_command;
  logic [6:0] pattern_seed;
  logic [8:0] train_tx_delay, train_rx_delay;
  logic [3:0] train_gate_delay, train_read_latency, read_latency;
  logic [DQS-1:0][5:0] train_vref;
  logic gate_counted, receive_running;

  cal_engine #(.DQS(DQS)) engine (
    .clk(clk_word),
    .rst_n,
    .start(cal_start),
    .votes,
    .comparator(cal_q),
    .dac_code(cal_dac_code),
    .trial_code(cal_trial),
    .select_null(cal_null),
    .select_up(cal_up),
    .select_down(cal_down),
    .null_code,
    .pu_code(cal_pu),
    .pd_code(cal_pd),
    .busy(),
    .done(cal_done),
    .fail(cal_fail),
    .null_slicers(1'b1),
    .select_slicers,
    .word_valid(read_valid),
    .words(read_word),
    .trim_trial,
    .trim_result,
    .trim_load
  );

  train_seq #(.DQS(DQS)) sequencer (
    .clk(clk_word),
    .rst_n,
    .start(train),
    .profile,
    .seed,
    .seed_load,
    .host_pattern_read(host_command_valid && host_command == 2'd3 && !busy),
    .write_latency,
    .tx_now(tx_delay_reg),
    .rx_now(rx_delay_reg),
    .gate_now(gate_delay_reg),
    .latency_now(read_latency_reg),
    .vref_now(vref_reg),
    .dram_vref_now(dram_vref_reg),
    .dram_odt_now(odt_write),
    .mode_load(host_vref_load),
    .busy,
    .training,
    .done,
    .fail,
    .mark_trained,
    .cal_start,
    .cal_done,
    .cal_fail,
    .cal_pu,
    .cal_pd,
    .reg_write(train_write),
    .reg_address(train_address),
    .reg_data(train_data),
    .tx_delay(train_tx_delay),
    .rx_delay(train_rx_delay),
    .gate_delay(train_gate_delay),
    .read_latency(train_read_latency),
    .vref(train_vref),
    .write_offset(train_write_offset),
    .command_valid(train_command_valid),
    .command(train_command),
    .dram_vref_write,
    .dram_vref,
    .dram_odt,
    .pattern_load,
    .pattern_seed,
    .pattern_advance,
    .write_valid(train_word_valid),
    .read_valid,
    .read_word,
    .gate_counted
  );

  // codes to the slice
  // busy also covers the DRAM's VREF settling after a profile change, which keeps the profile's codes.
  logic [3:0] gate_delay_now;

  assign tx_delay = training ? train_tx_delay : tx_delay_reg;
  assign rx_delay = training ? train_rx_delay : rx_delay_reg;
  assign vref_read = training ? train_vref : vref_reg;
  assign gate_delay_now = training ? train_gate_delay : gate_delay_reg;
  assign read_latency = training ? train_read_latency : read_latency_reg;
  assign slicer_trim = select_slicers ? trim_trial : trim_reg;
  assign rx_short = select_slicers;
  assign loopback = select_slicers;
  assign pd_active = odt_on ? odt_code : pd_code;

  // The VREF registers hold their reset codes from the start of reset, so vref_dac's precharge is held
  // through reset and released on the second rising edge of clk_word after reset ends.
  logic [1:0] precharge_hold;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n)
      precharge_hold <= 2'b11;
    else
      precharge_hold <= {precharge_hold[0], 1'b0};
  end

  assign vref_precharge = precharge_hold[1];

  // the pull-down is set against the replica of the pull-up just found
  assign pu_code = cal_down ? cal_pu : profile_pu_code;

  // DRAM commands
  logic command_valid;
  logic [1:0] command;

  assign command_valid = busy ? train_command_valid : host_command_valid;
  assign command = busy ? train_command : host_command;
  assign dram_command = command_valid ? command : 2'd0;

  // transmit words
  // The strobe carries 1, 0, 1, 0 in the order of its UIs, so its first crossing opens bit 0.
  // A DQ's write offset sends its bits that many UIs after the strobe's framing.
  logic transmit, transmit_previous, transmit_spill, driving;
  logic [DQS-1:0][7:0] transmit_word, transmit_last, offset_word;
  logic [DQS-1:0][1:0] write_offset_now;

  assign transmit = busy ? train_word_valid : write_valid;
  assign write_offset_now = training ? train_write_offset : write_offset_reg;

  for (genvar d = 0; d < DQS; d++) begin : transmit_lanes
    assign transmit_word[d] = !transmit ? 8'd0 : busy ? pattern[d] : write_word[d];
    assign offset_word[d] = 8'({transmit_word[d], transmit_last[d]} >> (4'd8 - {2'd0, write_offset_now[d]}));

    always_ff @(posedge clk_word or negedge rst_n) begin
      if (!rst_n)
        transmit_last[d] <= 8'd0;
      else
        transmit_last[d] <= transmit_word[d];
    end

    ser8to4 serialiser (
      .clk_word,
      .clk_q,
      .rst_n,
      .word(offset_word[d]),
      .nibble(dq_nibble[d])
    );
  end

  ser8to4 strobe_serialiser (
    .clk_word,
    .clk_q,
    .rst_n,
    .word((transmit || select_slicers) ? 8'b0101_0101 : 8'd0),
    .nibble(dqs_nibble)
  );

  // driver and termination
  // A write offset moves a DQ's last bits into the word after the last, which the driver must still carry.
  logic [5:0] read_window;

  assign driving = transmit || transmit_previous || (transmit_spill && (|write_offset_now));

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      transmit_previous <= 1'b0;
      transmit_spill <= 1'b0;
      drive_en <= 1'b0;
      read_window <= 6'd0;
      odt_on <= 1'b0;
    end else begin
      transmit_previous <= transmit;
      transmit_spill <= transmit_previous;
      drive_en <= driving;
      if (command_valid && command[1])
        read_window <= {2'd0, read_latency} + 6'(GATE_WORDS + 4);
      else if (read_window != 6'd0)
        read_window <= read_window - 6'd1;
      odt_on <= odt_read && !driving
                && (read_window != 6'd0 || (command_valid && command[1]));
    end
  end

  // read gate
  read_gate reader (
    .clk_word,
    .clk_q,
    .rst_n,
    .read(command_valid && command[1]),
    .position({read_latency, 3'd0} + {3'd0, gate_delay_now}),
    .hold(select_slicers),
    .gated_strobe,
    .rclk,
    .gate,
    .div_rstb,
    .running(receive_running),
    .counted(gate_counted)
  );

  // receive words
  logic [DQS-1:0][7:0] received;
  logic [DQS-1:0] received_valid;
  logic [DQS*8-1:0] fifo_data;
  logic fifo_empty;

  for (genvar d = 0; d < DQS; d++) begin : receive_lanes
    des4to8 deserialiser (
      .rclk,
      .enable_n(div_rstb),
      .q(slicer_q[d]),
      .bit_slip(training ? 3'd0 : bit_slip_reg[d]),
      .word(received[d]),
      .word_valid(received_valid[d])
    );
  end

  rx_fifo #(.WIDTH(DQS * 8)) fifo (
    .write_clk(rclk),
    .read_clk(clk_word),
    .rst_n,
    .write(received_valid[0] && receive_running),
    .write_data(received),
    .read(1'b1),
    .read_data(fifo_data),
    .empty(fifo_empty),
    .overflow(fifo_overflow)
  );

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      read_valid <= 1'b0;
      read_word <= '0;
    end else begin
      read_valid <= !fifo_empty;
      if (!fifo_empty)
        read_word <= fifo_data;
    end
  end

  // pattern generators and checkers
  logic [19:0] error_sum;

  assign errors = (error_sum[19:16] != 4'd0) ? 16'hffff : error_sum[15:0];

  for (genvar d = 0; d < DQS; d++) begin : pattern_lanes
    prbs7 pattern_lane (
      .clk(clk_word),
      .rst_n,
      .load(pattern_load),
      .seed(pattern_seed),
      .advance(pattern_advance),
      .word(pattern[d]),
      .check_clear(errors_clear),
      .check_valid(read_valid && !busy),
      .check_word(read_word[d]),
      .errors(lane_errors[d])
    );
  end

  always_comb begin
    error_sum = '0;
    for (int d = 0; d < DQS; d++)
      error_sum = error_sum + 20'(lane_errors[d]);
  end

endmodule
