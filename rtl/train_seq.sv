`timescale 1ps / 1fs

module train_seq
  import dunstrobe_map::*;
#(
  parameter int DQS = 8,
  parameter int DELAY_STEP = 4,
  parameter int WINDOW = 24,
  parameter int WRITE_GAP = 8,
  parameter int CAL_TIMEOUT = 16384,
  parameter int VREF_READS = 2,
  parameter int READ_FLOOR = 10,
  parameter int LINGER = 2,
  parameter int SETTLE_CYCLES = 256,
  parameter int STEP_SETTLE_CYCLES = 100,
  parameter int DRAM_STEPS = 63
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic                 profile,
  input  logic [6:0]           seed,
  input  logic                 seed_load,
  input  logic                 host_pattern_read,
  input  logic [3:0]           write_latency,
  input  logic [8:0]           tx_now,
  input  logic [8:0]           rx_now,
  input  logic [3:0]           gate_now,
  input  logic [3:0]           latency_now,
  input  logic [DQS-1:0][5:0]  vref_now,
  input  logic [5:0]           dram_vref_now,
  input  logic                 dram_odt_now,
  input  logic                 mode_load,
  output logic                 busy,
  output logic                 training,
  output logic                 done,
  output logic [7:0]           fail,
  output logic                 mark_trained,

  output logic                 cal_start,
  input  logic                 cal_done,
  input  logic [3:0]           cal_fail,
  input  logic [5:0]           cal_pu,
  input  logic [5:0]           cal_pd,

  output logic                 reg_write,
  output logic [7:0]           reg_address,
  output logic [31:0]          reg_data,

  output logic [8:0]           tx_delay,
  output logic [8:0]           rx_delay,
  output logic [3:0]           gate_delay,
  output logic [3:0]           read_latency,
  output logic [DQS-1:0][5:0]  vref,
  output logic [DQS-1:0][1:0]  write_offset,

  output logic                 command_valid,
  output logic [1:0]           command,
  output logic                 dram_vref_write,
  output logic [5:0]           dram_vref,
  output logic                 dram_odt,
  output logic                 pattern_load,
  output logic [6:0]           pattern_seed,
  output logic                 pattern_advance,
  output logic                 write_valid,
  input  logic                 read_valid,
  input  logic [DQS-1:0][7:0]  read_word,
  input  logic                 gate_counted
);

  typedef enum logic [4:0] {
    IDLE, CAL_START, CAL_WAIT, CAL_STORE,
    GATE_SWEEP, GATE_STORE,
    READ_SWEEP, READ_LEFT, READ_RIGHT,
    WRITE_SWEEP, WRITE_LEFT, WRITE_RIGHT,
    VREF_WORD, VREF_UP, VREF_DOWN, STORE,
    DRAM_CHECK, DRAM_UP, DRAM_DOWN, MODE_WRITE, MODE_WAIT,
    FINISH
  } state_t;

  typedef enum logic [2:0] {X_IDLE, X_WRITE, X_GAP, X_READ, X_COLLECT, X_DONE} transfer_t;

  localparam int LAST_CODE = 512 - DELAY_STEP;
  localparam int TRANSFER_CYCLES = 2 * 16 + 2 + WRITE_GAP + WINDOW + 4;
  localparam int SWEEP_LIMIT = (512 / DELAY_STEP + 2) * TRANSFER_CYCLES;
  localparam int WALK_LIMIT = (512 / DELAY_STEP + 2) * TRANSFER_CYCLES;
  localparam int VREF_LIMIT = 66 * VREF_READS * TRANSFER_CYCLES;
  localparam int STORE_CYCLES = 3 + 5 * DQS;

  // A DRAM walk step writes the mode register, waits STEP_SETTLE_CYCLES and runs VREF_READS
  // transfers with a cycle of hand-over each. At write and read latencies of 15 a transfer whose
  // words return takes RETURN_TRANSFER_CYCLES, the second word arriving at most WORD_RETURN cycles
  // after the read latency. Only the walk's last step can lose its words and wait out the window.
  // The longest walk is DRAM_STEPS steps up from code 0 to a failure at 63. A walk down starts with
  // a jump of at most SETTLE_CYCLES and has two steps fewer, so it is the shorter of the two.
  localparam int WORD_RETURN = 9;
  localparam int RETURN_TRANSFER_CYCLES = 1 + (15 + 2) + (WRITE_GAP + 1) + 1 + (15 + WORD_RETURN + LINGER) + 1;
  localparam int DRAM_STEP_CYCLES = 2 + STEP_SETTLE_CYCLES + VREF_READS * (RETURN_TRANSFER_CYCLES + 1);
  localparam int DRAM_LIMIT = 1 + DRAM_STEPS * DRAM_STEP_CYCLES
                              + VREF_READS * (TRANSFER_CYCLES - RETURN_TRANSFER_CYCLES);

  // The PRBS7 burst from this seed, 1011010110111101 in wire order, is the one of the DRAM's 127
  // whose zero lies highest on the model's long channel at tt, a zero after ten ones of fourteen
  // with a one after it. Its first one follows the idle bus with a zero after it, as low as any.
  localparam logic [6:0] VREF_SEED = 7'h2d;
  localparam int GATE_LIMIT = 66 * (TRANSFER_CYCLES + 16);
  localparam int STORE_LIMIT = STORE_CYCLES + 8;

  state_t state;
  transfer_t transfer;

  // step timer
  logic [19:0] step_cycles;
  logic [19:0] step_limit;

  always_comb begin
    case (state)
      CAL_START, CAL_WAIT: step_limit = 20'(CAL_TIMEOUT);
      GATE_SWEEP: step_limit = 20'(GATE_LIMIT);
      READ_SWEEP, WRITE_SWEEP: step_limit = 20'(SWEEP_LIMIT);
      READ_LEFT, READ_RIGHT, WRITE_LEFT, WRITE_RIGHT: step_limit = 20'(WALK_LIMIT);
      VREF_WORD, VREF_UP, VREF_DOWN: step_limit = 20'(VREF_LIMIT);
      DRAM_CHECK, DRAM_UP, DRAM_DOWN: step_limit = 20'(DRAM_LIMIT);
      default: step_limit = 20'(STORE_LIMIT);
    endcase
  end

  // burst transfers
  // The DRAM's own pattern runs on from burst to burst, so its last seven bits are followed here
  // through every pattern read, the host's included.
  logic [6:0] dram_history;
  logic [15:0] read_expected;
  logic launch, launch_write, read_fifo;
  logic [5:0] transfer_count;
  logic [1:0] words_seen;
  logic [2:0] linger;
  logic [7:0] first_word [DQS];
  logic [7:0] second_word [DQS];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      transfer <= X_IDLE;
      transfer_count <= 6'd0;
      words_seen <= 2'd0;
      linger <= 3'd0;
      command_valid <= 1'b0;
      command <= 2'd0;
      pattern_load <= 1'b0;
      pattern_advance <= 1'b0;
      write_valid <= 1'b0;
      dram_history <= 7'h7f;
      read_expected <= 16'd0;
      for (int d = 0; d < DQS; d++) begin
        first_word[d] <= 8'd0;
        second_word[d] <= 8'd0;
      end
    end else begin
      if (seed_load)
        dram_history <= seed;
      else if (host_pattern_read)
        dram_history <= prbs_advance(dram_history);
      command_valid <= 1'b0;
      command <= 2'd0;
      pattern_load <= 1'b0;
      pattern_advance <= 1'b0;
      write_valid <= 1'b0;
      case (transfer)
        X_IDLE: begin
          if (launch) begin
            transfer_count <= 6'd0;
            words_seen <= 2'd0;
            linger <= 3'd0;
            command_valid <= 1'b1;
            if (launch_write) begin
              command <= 2'd1;
              pattern_load <= 1'b1;
              transfer <= X_WRITE;
            end else if (read_fifo) begin
              command_valid <= 1'b0;
              transfer <= X_READ;
            end else begin
              command <= 2'd3;
              read_expected <= prbs_after(dram_history);
              dram_history <= prbs_advance(dram_history);
              transfer <= X_COLLECT;
            end
          end
        end

        X_WRITE: begin
          transfer_count <= transfer_count + 6'd1;
          if (transfer_count == {2'b0, write_latency} || transfer_count == {2'b0, write_latency} + 6'd1) begin
            write_valid <= 1'b1;
            pattern_advance <= 1'b1;
          end
          if (transfer_count == {2'b0, write_latency} + 6'd1) begin
            transfer_count <= 6'd0;
            transfer <= X_GAP;
          end
        end

        X_GAP: begin
          transfer_count <= transfer_count + 6'd1;
          if (transfer_count == 6'(WRITE_GAP))
            transfer <= X_READ;
        end

        X_READ: begin
          transfer_count <= 6'd0;
          command_valid <= 1'b1;
          command <= 2'd2;
          transfer <= X_COLLECT;
        end

        X_COLLECT: begin
          transfer_count <= transfer_count + 6'd1;
          if (read_valid) begin
            if (words_seen != 2'd3)
              words_seen <= words_seen + 2'd1;
            for (int d = 0; d < DQS; d++) begin
              if (words_seen == 2'd0)
                first_word[d] <= read_word[d];
              if (words_seen == 2'd1)
                second_word[d] <= read_word[d];
            end
          end
          if (read_valid && words_seen == 2'd1)
            linger <= 3'(LINGER);
          else if (linger != 3'd0)
            linger <= linger - 3'd1;
          if (transfer_count == 6'(WINDOW) + {2'b0, read_latency})
            transfer <= X_DONE;
          // A transfer ends LINGER cycles after its second word, and a late third word would fail the
          // next one. Only a burst that loses its words waits out the window.
          if (words_seen >= 2'd2 && linger == 3'd1)
            transfer <= X_DONE;
        end

        default: transfer <= X_IDLE;
      endcase
    end
  end

  // The burst matches when the received bits equal the pattern moved by a shift of -4 to 7 bits,
  // over the bits that both hold. A shift s puts the pattern's first bit at received bit s, and the
  // smallest shift that matches is kept. A read back of the DRAM's FIFO holds the burst only from
  // the read's own shift on, so the bits ahead of it are left out.
  logic [15:0] expected;
  logic [DQS-1:0] matched;
  logic signed [3:0] read_slip [DQS];
  logic signed [3:0] slip [DQS];

  logic vref_phase;
  logic [DQS-1:0] word_pass;

  assign vref_phase = (state == VREF_WORD || state == VREF_UP || state == VREF_DOWN
                       || state == DRAM_CHECK || state == DRAM_UP || state == DRAM_DOWN);
  assign read_fifo = (state == VREF_UP || state == VREF_DOWN);
  assign pattern_seed = vref_phase ? VREF_SEED : seed;
  assign expected = vref_phase ? prbs_burst(VREF_SEED) : launch_write ? prbs_burst(seed) : read_expected;

  // the VREF burst read back whole at shift 0
  always_comb
    for (int d = 0; d < DQS; d++)
      word_pass[d] = words_seen >= 2'd2 && {second_word[d], first_word[d]} == expected;

  always_comb begin
    for (int d = 0; d < DQS; d++) begin
      logic [15:0] received, held;
      received = {second_word[d], first_word[d]};
      held = (launch_write && read_slip[d] > 0) ? 16'hffff << read_slip[d] : 16'hffff;
      matched[d] = 1'b0;
      slip[d] = 4'sd0;
      for (int s = 4; s >= 1; s--)
        if (words_seen >= 2'd2 && ((received ^ (expected >> s)) & (16'hffff >> s) & held) == 16'd0) begin
          matched[d] = 1'b1;
          slip[d] = 4'(-s);
        end
      for (int s = 7; s >= 0; s--)
        if (words_seen >= 2'd2 && ((received ^ (expected << s)) & (16'hffff << s) & held) == 16'd0) begin
          matched[d] = 1'b1;
          slip[d] = 4'(s);
        end
    end
  end

  // sweep results
  logic [8:0] code;
  logic [DQS-1:0] alive;
  logic run_open, run_found;
  logic [8:0] run_start, run_end, best_start, best_end, center;
  logic signed [3:0] run_slip [DQS];
  logic signed [3:0] best_slip [DQS];
  logic [8:0] left_edge [DQS];
  logic [8:0] right_edge [DQS];
  logic [8:0] read_left [DQS];
  logic [8:0] read_right [DQS];
  logic [5:0] vref_low [DQS];
  logic [5:0] vref_high [DQS];
  logic [5:0] vref_start [DQS];
  logic [DQS-1:0] vref_floor;
  logic [5:0] dram_start, dram_bottom, dram_top, dram_middle;
  logic [5:0] dram_low [DQS];
  logic [5:0] dram_high [DQS];
  logic dram_clipped, recentre, profile_seen, start_pending;
  state_t mode_next;
  logic [6:0] gate_position, gate_last, gate_first;
  logic gate_found, gate_pass;
  logic [5:0] store_index;
  logic in_flight;
  logic [2:0] bursts_left;
  logic [DQS-1:0] step_ok;
  logic [8:0] settle_left;
  logic step_pending;

  logic [8:0] midpoint;
  logic [DQS-1:0] vref_clipped, floor_short;
  logic run_continues;
  logic [8:0] run_start_next;
  logic [DQS-1:0] same_slip, lane_pass, sweep_pass;

  assign midpoint = 9'(({1'b0, best_start} + {1'b0, best_end}) >> 1);
  assign gate_pass = words_seen >= 2'd2 && gate_counted;
  logic all_pass;

  // A read must sample the pattern's first bit on rph0 at shift 0: at any later shift the burst's
  // last bits fall after the strobe's last edge and never leave des4to8. A write read back at a
  // shift up to three below the read's was taken by the DRAM that many bits late, which a DQ's
  // write offset puts right by sending its bits as many UIs later.
  always_comb begin
    for (int d = 0; d < DQS; d++) begin
      logic signed [4:0] lateness;
      lateness = 5'(read_slip[d]) - 5'(slip[d]);
      same_slip[d] = (slip[d] == run_slip[d]);
      lane_pass[d] = matched[d] && (slip[d] == best_slip[d]);
      sweep_pass[d] = matched[d] && ((state == WRITE_SWEEP) ? (lateness >= 0 && lateness <= 3) : (slip[d] == 0));
    end
    all_pass = &sweep_pass;
    run_continues = run_open && (&same_slip);
    run_start_next = run_continues ? run_start : code;
    for (int d = 0; d < DQS; d++) begin
      vref_clipped[d] = alive[d] && vref[d] == ((state == VREF_UP) ? 6'd63 : 6'd0);
      floor_short[d] = vref_low[d] == 6'd0 && vref_high[d] < 6'(READ_FLOOR);
    end
  end

  // the range over which every DQ passes, which holds the start code
  always_comb begin
    dram_bottom = 6'd0;
    dram_top = 6'd63;
    for (int d = 0; d < DQS; d++) begin
      if (dram_low[d] > dram_bottom)
        dram_bottom = dram_low[d];
      if (dram_high[d] < dram_top)
        dram_top = dram_high[d];
    end
    dram_middle = 6'(({1'b0, dram_bottom} + {1'b0, dram_top}) >> 1);
    dram_clipped = (|alive) && dram_vref == ((state == DRAM_UP) ? 6'd63 : 6'd0);
  end

  // the DRAM's VREF settling time after a mode-register write from one code to another
  function automatic logic [8:0] settle_cycles(input logic [5:0] to, input logic [5:0] from);
    if (to == from)
      return 9'd0;
    if ({1'b0, to} == {1'b0, from} + 7'd1 || {1'b0, from} == {1'b0, to} + 7'd1)
      return 9'(STEP_SETTLE_CYCLES);
    return 9'(SETTLE_CYCLES);
  endfunction

  task automatic enter(input state_t next);
    state <= next;
    step_cycles <= 20'd0;
    in_flight <= 1'b0;
  endtask

  // Every end of a training rewrites the DRAM's mode registers from the profile's registers.
  task automatic conclude();
    mode_next <= FINISH;
    enter(MODE_WRITE);
  endtask

  task automatic stop(input int flag);
    fail[flag] <= 1'b1;
    conclude();
  endtask

  // sweep of a delay code, keeping the widest run over which every DQ passes at one slip
  task automatic sweep_step(input int flag, input state_t next);
    run_open <= all_pass;
    if (all_pass) begin
      run_start <= run_start_next;
      run_end <= code;
      if (!run_continues)
        for (int d = 0; d < DQS; d++)
          run_slip[d] <= slip[d];
      if (!run_found || code - run_start_next > best_end - best_start) begin
        run_found <= 1'b1;
        best_start <= run_start_next;
        best_end <= code;
        for (int d = 0; d < DQS; d++)
          best_slip[d] <= run_continues ? run_slip[d] : slip[d];
      end
    end
    if (code == 9'(LAST_CODE)) begin
      if (!run_found && !all_pass) begin
        stop(flag);
      end else begin
        enter(next);
      end
    end else begin
      code <= code + 9'(DELAY_STEP);
    end
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      step_cycles <= 20'd0;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 8'd0;
      mark_trained <= 1'b0;
      cal_start <= 1'b0;
      reg_write <= 1'b0;
      reg_address <= 8'd0;
      reg_data <= 32'd0;
      dram_vref_write <= 1'b0;
      dram_vref <= 6'd0;
      dram_odt <= 1'b0;
      dram_start <= 6'd0;
      recentre <= 1'b0;
      profile_seen <= 1'b0;
      start_pending <= 1'b0;
      mode_next <= IDLE;
      training <= 1'b0;
      vref_floor <= '0;
      launch <= 1'b0;
      launch_write <= 1'b0;
      in_flight <= 1'b0;
      code <= 9'd0;
      alive <= '0;
      run_open <= 1'b0;
      run_found <= 1'b0;
      run_start <= 9'd0;
      run_end <= 9'd0;
      best_start <= 9'd0;
      best_end <= 9'd0;
      center <= 9'd0;
      gate_position <= 7'd0;
      gate_last <= 7'd0;
      gate_first <= 7'd0;
      gate_found <= 1'b0;
      store_index <= 6'd0;
      bursts_left <= 3'd0;
      step_ok <= '0;
      settle_left <= 9'd0;
      step_pending <= 1'b0;
      tx_delay <= 9'd0;
      rx_delay <= 9'd0;
      gate_delay <= 4'd0;
      read_latency <= 4'd0;
      for (int d = 0; d < DQS; d++) begin
        vref[d] <= 6'd0;
        write_offset[d] <= 2'd0;
        run_slip[d] <= 4'sd0;
        best_slip[d] <= 4'sd0;
        read_slip[d] <= 4'sd0;
        left_edge[d] <= 9'd0;
        right_edge[d] <= 9'd0;
        read_left[d] <= 9'd0;
        read_right[d] <= 9'd0;
        vref_low[d] <= 6'd0;
        vref_high[d] <= 6'd0;
        vref_start[d] <= 6'd0;
        dram_low[d] <= 6'd0;
        dram_high[d] <= 6'd0;
      end
    end else begin
      cal_start <= 1'b0;
      reg_write <= 1'b0;
      dram_vref_write <= 1'b0;
      mark_trained <= 1'b0;
      launch <= 1'b0;
      step_cycles <= step_cycles + 20'd1;
      if (start && !training && state != IDLE)
        start_pending <= 1'b1;

      // the mode-register writes and their wait are counted and have no time-out
      if (state != IDLE && state != FINISH && state != MODE_WRITE && state != MODE_WAIT
          && step_cycles >= step_limit) begin
        fail[FAIL_TIMEOUT] <= 1'b1;
        case (state)
          CAL_START, CAL_WAIT: fail[FAIL_NULL] <= 1'b1;
          GATE_SWEEP: fail[FAIL_GATE] <= 1'b1;
          READ_SWEEP, READ_LEFT, READ_RIGHT, VREF_WORD, VREF_UP, VREF_DOWN: fail[FAIL_READ] <= 1'b1;
          default: fail[FAIL_WRITE] <= 1'b1;
        endcase
        conclude();
      end else begin
        case (state)
          IDLE: begin
            if (start || start_pending) begin
              start_pending <= 1'b0;
              busy <= 1'b1;
              training <= 1'b1;
              done <= 1'b0;
              fail <= 8'd0;
              tx_delay <= tx_now;
              rx_delay <= rx_now;
              gate_delay <= gate_now;
              read_latency <= latency_now;
              for (int d = 0; d < DQS; d++) begin
                vref[d] <= vref_now[d];
                vref_start[d] <= vref_now[d];
                write_offset[d] <= 2'd0;
              end
              // Calibration and read training come before any write burst, so this mode-register
              // write needs no wait of its own.
              dram_vref <= dram_vref_now;
              dram_odt <= dram_odt_now;
              dram_start <= dram_vref_now;
              dram_vref_write <= 1'b1;
              profile_seen <= profile;
              recentre <= 1'b0;
              enter(CAL_START);
            end else if (mode_load || profile != profile_seen) begin
              busy <= 1'b1;
              profile_seen <= profile;
              mode_next <= IDLE;
              enter(MODE_WRITE);
            end
          end

          // mode registers from the profile's registers, one cycle after a store that changed them
          MODE_WRITE: begin
            if (step_cycles == 20'd1) begin
              dram_vref <= dram_vref_now;
              dram_odt <= dram_odt_now;
              dram_vref_write <= 1'b1;
              enter(MODE_WAIT);
            end
          end

          // The wait is sized for a DRAM whose VREF settles within 250 ns of a mode-register write
          // of any step, so no write follows for SETTLE_CYCLES of clk_word.
          MODE_WAIT: begin
            if (step_cycles == 20'(SETTLE_CYCLES - 1)) begin
              if (mode_next == IDLE) begin
                busy <= 1'b0;
                state <= IDLE;
              end else begin
                enter(mode_next);
              end
            end
          end

          // impedance calibration and slicer nulls
          CAL_START: begin
            cal_start <= 1'b1;
            if (step_cycles == 20'd2)
              state <= CAL_WAIT;
          end

          CAL_WAIT: begin
            if (cal_done) begin
              fail[3:0] <= cal_fail;
              if (cal_fail != 4'd0) begin
                conclude();
              end else begin
                store_index <= 6'd0;
                enter(CAL_STORE);
              end
            end
          end

          // long codes as calibrated, short codes halved with halves rounded up, odt_code from the long pull-down
          CAL_STORE: begin
            reg_write <= 1'b1;
            store_index <= store_index + 6'd1;
            if (store_index == 6'd0) begin
              reg_address <= CODES;
              reg_data <= {10'd0, cal_pd, 2'd0, cal_pd, 2'd0, cal_pu};
            end else begin
              reg_address <= CODES | SHORT;
              reg_data <= {10'd0, cal_pd, 2'd0, 6'((cal_pd + 6'd1) >> 1), 2'd0, 6'((cal_pu + 6'd1) >> 1)};
              gate_found <= 1'b0;
              gate_position <= 7'd0;
              gate_delay <= 4'd0;
              read_latency <= 4'd0;
              enter(GATE_SWEEP);
            end
          end

          // read gate over read latency and UI: the first opening whose deadline comes after the
          // burst's last strobe edge, plus one clk_q edge. A point passes when its count of strobe
          // edges ended before the deadline and two words arrived. An earlier opening meets its
          // deadline before the last edge, and a later one misses the first edges, so the passing
          // openings form one run and the sweep ends at the first failure after it. The run is
          // taken from its early end, which only the deadline sets: a late opening whose count
          // falls short can still be ended by the toggles after the DRAM's release.
          GATE_SWEEP: begin
            if (!in_flight) begin
              read_latency <= gate_position[6:3];
              gate_delay <= {1'b0, gate_position[2:0]};
              launch <= 1'b1;
              launch_write <= 1'b0;
              in_flight <= 1'b1;
            end else if (transfer == X_DONE) begin
              in_flight <= 1'b0;
              if (gate_pass) begin
                if (!gate_found)
                  gate_first <= gate_position;
                gate_found <= 1'b1;
                gate_last <= gate_position;
              end
              if (gate_position == 7'd126 || (gate_found && !gate_pass)) begin
                if (gate_pass || !gate_found || gate_first == 7'd0 || gate_last == gate_first) begin
                  stop(FAIL_GATE);
                end else begin
                  read_latency <= 4'((gate_first + 7'd2) >> 3);
                  gate_delay <= {1'b0, 3'(gate_first + 7'd2)};
                  enter(GATE_STORE);
                end
              end else begin
                gate_position <= gate_position + 7'd2;
              end
            end
          end

          GATE_STORE: begin
            reg_write <= 1'b1;
            reg_address <= GATE_DELAY | (profile ? SHORT : 8'd0);
            reg_data <= {20'd0, read_latency, 4'd0, gate_delay};
            code <= 9'd0;
            rx_delay <= 9'd0;
            run_open <= 1'b0;
            run_found <= 1'b0;
            enter(READ_SWEEP);
          end

          // read eye over the receive delay
          READ_SWEEP: begin
            if (!in_flight) begin
              rx_delay <= code;
              launch <= 1'b1;
              launch_write <= 1'b0;
              in_flight <= 1'b1;
            end else if (transfer == X_DONE) begin
              in_flight <= 1'b0;
              sweep_step(FAIL_READ, READ_LEFT);
              if (code == 9'(LAST_CODE))
                alive <= '1;
            end
          end

          READ_LEFT, WRITE_LEFT: begin
            if (!in_flight) begin
              if (state == READ_LEFT && step_cycles == 20'd0) begin
                center <= midpoint;
                code <= midpoint;
                for (int d = 0; d < DQS; d++) begin
                  left_edge[d] <= midpoint;
                  right_edge[d] <= midpoint;
                end
                if (best_start == 9'd0 || best_end == 9'(LAST_CODE))
                  stop(FAIL_READ);
              end else if (state == WRITE_LEFT && step_cycles == 20'd0) begin
                center <= midpoint;
                code <= midpoint;
                for (int d = 0; d < DQS; d++) begin
                  left_edge[d] <= midpoint;
                  right_edge[d] <= midpoint;
                end
                if (best_start == 9'd0 || best_end == 9'(LAST_CODE))
                  stop(FAIL_WRITE);
              end else if (!(|alive)) begin
                code <= center;
                alive <= '1;
                if (state == READ_LEFT)
                  enter(READ_RIGHT);
                else
                  enter(WRITE_RIGHT);
              end else if (code < 9'(DELAY_STEP)) begin
                stop(state == READ_LEFT ? FAIL_READ : FAIL_WRITE);
              end else begin
                if (state == READ_LEFT)
                  rx_delay <= code - 9'(DELAY_STEP);
                else
                  tx_delay <= code - 9'(DELAY_STEP);
                code <= code - 9'(DELAY_STEP);
                launch <= 1'b1;
                launch_write <= (state == WRITE_LEFT);
                in_flight <= 1'b1;
              end
            end else if (transfer == X_DONE) begin
              in_flight <= 1'b0;
              for (int d = 0; d < DQS; d++)
                if (alive[d]) begin
                  if (lane_pass[d])
                    left_edge[d] <= code;
                  else
                    alive[d] <= 1'b0;
                end
            end
          end

          READ_RIGHT, WRITE_RIGHT: begin
            if (!in_flight) begin
              if (!(|alive)) begin
                alive <= '1;
                if (state == READ_RIGHT) begin
                  rx_delay <= center;
                  code <= 9'd0;
                  run_open <= 1'b0;
                  run_found <= 1'b0;
                  for (int d = 0; d < DQS; d++) begin
                    read_slip[d] <= best_slip[d];
                    run_slip[d] <= best_slip[d];
                    read_left[d] <= left_edge[d];
                    read_right[d] <= right_edge[d];
                  end
                  enter(WRITE_SWEEP);
                end else begin
                  tx_delay <= center;
                  for (int d = 0; d < DQS; d++)
                    write_offset[d] <= 2'(read_slip[d] - best_slip[d]);
                  if (recentre)
                    enter(VREF_WORD);
                  else
                    enter(DRAM_CHECK);
                end
              end else if (code > 9'(LAST_CODE - DELAY_STEP)) begin
                stop(state == READ_RIGHT ? FAIL_READ : FAIL_WRITE);
              end else begin
                if (state == READ_RIGHT)
                  rx_delay <= code + 9'(DELAY_STEP);
                else
                  tx_delay <= code + 9'(DELAY_STEP);
                code <= code + 9'(DELAY_STEP);
                launch <= 1'b1;
                launch_write <= (state == WRITE_RIGHT);
                in_flight <= 1'b1;
              end
            end else if (transfer == X_DONE) begin
              in_flight <= 1'b0;
              for (int d = 0; d < DQS; d++)
                if (alive[d]) begin
                  if (lane_pass[d])
                    right_edge[d] <= code;
                  else
                    alive[d] <= 1'b0;
                end
            end
          end

          // The read VREF is trained last, on the VREF word written into the DRAM's FIFO and read back,
          // so that every step sees the same bits. Edges found on the DRAM's running pattern depended on
          // which of its bursts a step happened to read.
          VREF_WORD: begin
            if (!in_flight) begin
              launch <= 1'b1;
              launch_write <= 1'b1;
              in_flight <= 1'b1;
            end else if (transfer == X_DONE) begin
              in_flight <= 1'b0;
              if (&word_pass)
                enter(VREF_UP);
              else
                stop(FAIL_READ);
            end
          end

          // each DQ's VREF edges at the read centre, stepping every live DQ together from its start
          VREF_UP, VREF_DOWN: begin
            if (!in_flight) begin
              if (step_cycles == 20'd0) begin
                vref_floor <= '0;
                for (int d = 0; d < DQS; d++) begin
                  vref[d] <= vref_start[d];
                  if (state == VREF_UP)
                    vref_high[d] <= vref_start[d];
                  else
                    vref_low[d] <= vref_start[d];
                end
              end else if (!(|alive)) begin
                alive <= '1;
                if (state == VREF_UP) begin
                  enter(VREF_DOWN);
                end else if (|floor_short) begin
                  stop(FAIL_READ);
                end else begin
                  for (int d = 0; d < DQS; d++)
                    vref[d] <= 6'(({1'b0, vref_low[d]} + {1'b0, vref_high[d]}) >> 1);
                  store_index <= 6'd0;
                  enter(STORE);
                end
              end else begin
                // A read low rests on the termination's ground, READ_FLOOR codes below code 0, so a DQ
                // still passing at code 0 keeps 0 as its low edge. It fails only when its high edge lies
                // below READ_FLOOR, too near the floor for the centre to keep a known margin.
                if (state == VREF_DOWN && (|vref_clipped)) begin
                  alive <= alive & ~vref_clipped;
                  vref_floor <= vref_floor | vref_clipped;
                end else if (|vref_clipped) begin
                  stop(FAIL_READ);
                end else begin
                  for (int d = 0; d < DQS; d++)
                    if (alive[d])
                      vref[d] <= (state == VREF_UP) ? vref[d] + 6'd1 : vref[d] - 6'd1;
                  step_ok <= alive;
                  bursts_left <= 3'(VREF_READS - 1);
                  launch <= 1'b1;
                  launch_write <= 1'b0;
                  in_flight <= 1'b1;
                end
              end
            end else if (transfer == X_DONE && bursts_left != 3'd0) begin
              step_ok <= step_ok & word_pass;
              bursts_left <= bursts_left - 3'd1;
              launch <= 1'b1;
            end else if (transfer == X_DONE) begin
              in_flight <= 1'b0;
              for (int d = 0; d < DQS; d++)
                if (alive[d]) begin
                  if (step_ok[d] && word_pass[d]) begin
                    if (state == VREF_UP)
                      vref_high[d] <= vref[d];
                    else
                      vref_low[d] <= vref[d];
                  end else begin
                    alive[d] <= 1'b0;
                  end
                end
            end
          end

          // write eye over the transmit delay, read back from the DRAM's FIFO
          WRITE_SWEEP: begin
            if (!in_flight) begin
              tx_delay <= code;
              launch <= 1'b1;
              launch_write <= 1'b1;
              in_flight <= 1'b1;
            end else if (transfer == X_DONE) begin
              in_flight <= 1'b0;
              sweep_step(FAIL_WRITE, WRITE_LEFT);
              if (code == 9'(LAST_CODE))
                alive <= '1;
            end
          end

          // the VREF burst written at the write centre and the DRAM's starting VREF, read back whole
          DRAM_CHECK: begin
            if (!in_flight) begin
              launch <= 1'b1;
              launch_write <= 1'b1;
              in_flight <= 1'b1;
            end else if (transfer == X_DONE) begin
              in_flight <= 1'b0;
              alive <= '1;
              if (&word_pass)
                enter(DRAM_UP);
              else
                stop(FAIL_WRITE);
            end
          end

          // Each DQ's write VREF edges at the write centre, stepping the DRAM's mode register from
          // its start with a write and a read back of the VREF burst at each code. Every write waits
          // for the DRAM's VREF to settle before the step's first burst. The middle of the range that
          // every DQ passes goes into the mode register, and the write eye is swept again once the
          // DRAM's VREF has settled there.
          DRAM_UP, DRAM_DOWN: begin
            if (!in_flight) begin
              if (step_cycles == 20'd0) begin
                dram_vref <= dram_start;
                dram_vref_write <= 1'b1;
                settle_left <= settle_cycles(dram_start, dram_vref);
                step_pending <= 1'b0;
                for (int d = 0; d < DQS; d++)
                  if (state == DRAM_UP)
                    dram_high[d] <= dram_start;
                  else
                    dram_low[d] <= dram_start;
              end else if (settle_left != 9'd0) begin
                settle_left <= settle_left - 9'd1;
              end else if (step_pending) begin
                step_pending <= 1'b0;
                launch <= 1'b1;
                launch_write <= 1'b1;
                in_flight <= 1'b1;
              end else if (!(|alive)) begin
                alive <= '1;
                if (state == DRAM_UP) begin
                  enter(DRAM_DOWN);
                end else begin
                  dram_vref <= dram_middle;
                  dram_vref_write <= 1'b1;
                  recentre <= 1'b1;
                  code <= 9'd0;
                  run_open <= 1'b0;
                  run_found <= 1'b0;
                  for (int d = 0; d < DQS; d++)
                    write_offset[d] <= 2'd0;
                  mode_next <= WRITE_SWEEP;
                  enter(MODE_WAIT);
                end
              end else if (dram_clipped) begin
                stop(FAIL_WRITE);
              end else begin
                dram_vref <= (state == DRAM_UP) ? dram_vref + 6'd1 : dram_vref - 6'd1;
                dram_vref_write <= 1'b1;
                settle_left <= 9'(STEP_SETTLE_CYCLES);
                step_pending <= 1'b1;
                step_ok <= alive;
                bursts_left <= 3'(VREF_READS - 1);
              end
            end else if (transfer == X_DONE && bursts_left != 3'd0) begin
              step_ok <= step_ok & word_pass;
              bursts_left <= bursts_left - 3'd1;
              launch <= 1'b1;
            end else if (transfer == X_DONE) begin
              in_flight <= 1'b0;
              for (int d = 0; d < DQS; d++)
                if (alive[d]) begin
                  if (step_ok[d] && word_pass[d]) begin
                    if (state == DRAM_UP)
                      dram_high[d] <= dram_vref;
                    else
                      dram_low[d] <= dram_vref;
                  end else begin
                    alive[d] <= 1'b0;
                  end
                end
            end
          end

          // every trained code at once, so that a step that fails leaves them all as they were
          STORE: begin
            reg_write <= 1'b1;
            store_index <= store_index + 6'd1;
            if (store_index == 6'd0) begin
              reg_address <= RX_DELAY | (profile ? SHORT : 8'd0);
              reg_data <= {23'd0, rx_delay};
            end else if (store_index == 6'd1) begin
              reg_address <= TX_DELAY | (profile ? SHORT : 8'd0);
              reg_data <= {23'd0, tx_delay};
            end else if (int'(store_index) < 2 + DQS) begin
              reg_address <= (LANE + 8'(store_index - 6'd2)) | (profile ? SHORT : 8'd0);
              reg_data <= {18'd0, write_offset[store_index - 6'd2], 1'b0,
                           3'(4'd8 - read_slip[store_index - 6'd2]), 2'd0, vref[store_index - 6'd2]};
            end else if (int'(store_index) < 2 + 2 * DQS) begin
              reg_address <= (DELAY_EDGES + 8'(store_index - 6'(2 + DQS))) | (profile ? SHORT : 8'd0);
              reg_data <= {7'd0, read_right[store_index - 6'(2 + DQS)], 7'd0, read_left[store_index - 6'(2 + DQS)]};
            end else if (int'(store_index) < 2 + 3 * DQS) begin
              reg_address <= (VREF_EDGES + 8'(store_index - 6'(2 + 2 * DQS))) | (profile ? SHORT : 8'd0);
              reg_data <= {16'd0, vref_floor[store_index - 6'(2 + 2 * DQS)], 1'b0,
                           vref_high[store_index - 6'(2 + 2 * DQS)], 2'd0, vref_low[store_index - 6'(2 + 2 * DQS)]};
            end else if (int'(store_index) < 2 + 4 * DQS) begin
              reg_address <= (WRITE_EDGES + 8'(store_index - 6'(2 + 3 * DQS))) | (profile ? SHORT : 8'd0);
              reg_data <= {7'd0, right_edge[store_index - 6'(2 + 3 * DQS)], 7'd0, left_edge[store_index - 6'(2 + 3 * DQS)]};
            end else if (int'(store_index) == 2 + 4 * DQS) begin
              reg_address <= DRAM_VREF | (profile ? SHORT : 8'd0);
              reg_data <= {26'd0, dram_vref};
            end else begin
              reg_address <= (DRAM_EDGES + 8'(store_index - 6'(3 + 4 * DQS))) | (profile ? SHORT : 8'd0);
              reg_data <= {18'd0, dram_high[store_index - 6'(3 + 4 * DQS)], 2'd0, dram_low[store_index - 6'(3 + 4 * DQS)]};
              if (int'(store_index) == STORE_CYCLES - 1) begin
                mark_trained <= 1'b1;
                conclude();
              end
            end
          end

          FINISH: begin
            busy <= 1'b0;
            training <= 1'b0;
            done <= 1'b1;
            state <= IDLE;
          end

          default: state <= FINISH;
        endcase
      end
    end
  end

endmodule
