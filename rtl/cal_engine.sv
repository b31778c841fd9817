`timescale 1ps / 1fs

module cal_engine #(
  parameter int SETTLE = 3,
  parameter int DQS = 8,
  parameter int WORD_SETTLE = 8,
  parameter int WORD_TIMEOUT = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [3:0] votes,
  input  logic       comparator,
  output logic [5:0] dac_code,
  output logic [5:0] trial_code,
  output logic       select_null,
  output logic       select_up,
  output logic       select_down,
  output logic [5:0] null_code,
  output logic [5:0] pu_code,
  output logic [5:0] pd_code,
  output logic       busy,
  output logic       done,
  output logic [3:0] fail,

  input  logic                     null_slicers,
  output logic                     select_slicers,
  input  logic                     word_valid,
  input  logic [DQS-1:0][7:0]      words,
  output logic [DQS-1:0][3:0][4:0] trim_trial,
  output logic [DQS-1:0][3:0][4:0] trim_result,
  output logic                     trim_load
);

  typedef enum logic [2:0] {IDLE, NULLING, PULLUP, PULLDOWN, SLICERS} phase_t;
  typedef enum logic [1:0] {SEARCH, ROUND_LOW, ROUND_HIGH} stage_t;

  localparam logic [5:0] NULL_RESET = 6'd31;
  localparam logic [5:0] DRIVE_RESET = 6'd32;
  localparam logic [4:0] REACH_LIMIT = 5'd31;

  // comparator synchroniser
  logic comparator_meta, comparator_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      comparator_meta <= 1'b0;
      comparator_sync <= 1'b0;
    end else begin
      comparator_meta <= comparator;
      comparator_sync <= comparator_meta;
    end
  end

  phase_t phase;
  stage_t stage;
  logic slicers_wanted, slicers_start, slicers_end, slicers_failed;
  logic [2:0] bit_index;
  logic [5:0] code;
  logic [5:0] found;
  logic [4:0] reach;
  logic [3:0] settle_count;
  logic [3:0] vote_count;
  logic [4:0] ones;
  logic [4:0] ones_low;
  logic seen_keep, seen_clear;

  logic [3:0] vote_total;
  logic [4:0] ones_next;
  logic [5:0] kept;
  logic last_vote, decision, keep_sense, keep;

  assign vote_total = (votes == 4'd0) ? 4'd1 : votes;
  assign ones_next = ones + {4'd0, comparator_sync};
  assign last_vote = (settle_count == 4'd0) && (vote_count + 4'd1 >= vote_total);
  assign decision = ({ones_next, 1'b0} > {1'b0, vote_total});

  // a comparator high keeps the trial bit while nulling and pulling down, and clears it while pulling up
  assign keep_sense = (phase != PULLUP);
  assign keep = (decision == keep_sense);
  assign kept = keep ? (code | (6'd1 << bit_index)) : code;

  assign select_null = (phase == NULLING);
  assign select_up = (phase == PULLUP);
  assign select_down = (phase == PULLDOWN);
  assign select_slicers = (phase == SLICERS);
  assign busy = (phase != IDLE);

  // phase order
  function automatic phase_t after(phase_t current);
    case (current)
      NULLING: return PULLUP;
      PULLUP: return PULLDOWN;
      default: return IDLE;
    endcase
  endfunction

  // a failed impedance phase flags itself and every later impedance phase, which is not run
  function automatic logic [3:0] flags_from(phase_t current);
    case (current)
      NULLING: return 4'b0111;
      PULLUP: return 4'b0110;
      default: return 4'b0100;
    endcase
  endfunction

  // distance of a vote count from an even split, doubled
  function automatic logic [4:0] imbalance(logic [4:0] count, logic [3:0] total);
    logic [5:0] twice;
    twice = {count, 1'b0};
    return (twice >= {2'b0, total}) ? 5'(twice - {2'b0, total}) : 5'({2'b0, total} - twice);
  endfunction

  function automatic logic [5:0] offset(logic [5:0] base, logic [4:0] distance, logic upward);
    return upward ? base + {1'b0, distance} : base - {1'b0, distance};
  endfunction

  task automatic apply(input logic [5:0] dac, input logic [5:0] trial);
    dac_code <= dac;
    trial_code <= trial;
    settle_count <= 4'(SETTLE);
    vote_count <= 4'd0;
    ones <= 5'd0;
  endtask

  task automatic conclude();
    if (slicers_wanted) begin
      phase <= SLICERS;
      slicers_start <= 1'b1;
    end else begin
      phase <= IDLE;
      done <= 1'b1;
    end
  endtask

  task automatic abandon();
    fail <= fail | flags_from(phase);
    apply(null_code, 6'd0);
    conclude();
  endtask

  task automatic finish_phase(input logic [5:0] result);
    if (result == 6'd0 || result == 6'd63 || !(seen_keep && seen_clear)) begin
      abandon();
    end else begin
      case (phase)
        NULLING: null_code <= result;
        PULLUP: pu_code <= result;
        default: pd_code <= result;
      endcase
      if (after(phase) == IDLE) begin
        apply((phase == NULLING) ? result : null_code, 6'd0);
        conclude();
      end else begin
        phase <= after(phase);
        stage <= SEARCH;
        bit_index <= 3'd5;
        code <= 6'd0;
        seen_keep <= 1'b0;
        seen_clear <= 1'b0;
        apply((phase == NULLING) ? result : null_code, 6'b100000);
      end
    end
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      stage <= SEARCH;
      bit_index <= 3'd5;
      code <= 6'd0;
      found <= 6'd0;
      reach <= 5'd1;
      settle_count <= 4'd0;
      vote_count <= 4'd0;
      ones <= 5'd0;
      ones_low <= 5'd0;
      seen_keep <= 1'b0;
      seen_clear <= 1'b0;
      dac_code <= NULL_RESET;
      trial_code <= 6'd0;
      null_code <= NULL_RESET;
      pu_code <= DRIVE_RESET;
      pd_code <= DRIVE_RESET;
      done <= 1'b0;
      fail <= 4'b0000;
      slicers_wanted <= 1'b0;
      slicers_start <= 1'b0;
    end else if (phase == IDLE) begin
      slicers_start <= 1'b0;
      if (start) begin
        fail <= 4'b0000;
        done <= 1'b0;
        slicers_wanted <= null_slicers;
        phase <= NULLING;
        stage <= SEARCH;
        bit_index <= 3'd5;
        code <= 6'd0;
        seen_keep <= 1'b0;
        seen_clear <= 1'b0;
        apply(6'b100000, 6'd0);
      end
    end else if (phase == SLICERS) begin
      slicers_start <= 1'b0;
      if (slicers_end) begin
        fail[3] <= slicers_failed;
        phase <= IDLE;
        done <= 1'b1;
      end
    end else if (settle_count != 4'd0) begin
      settle_count <= settle_count - 4'd1;
    end else if (!last_vote) begin
      vote_count <= vote_count + 4'd1;
      ones <= ones_next;
    end else begin
      case (stage)

        // successive approximation
        SEARCH: begin
          code <= kept;
          seen_keep <= seen_keep | keep;
          seen_clear <= seen_clear | !keep;
          if (bit_index != 3'd0) begin
            bit_index <= bit_index - 3'd1;
            if (phase == NULLING)
              apply(kept | (6'd1 << (bit_index - 3'd1)), 6'd0);
            else
              apply(null_code, kept | (6'd1 << (bit_index - 3'd1)));
          end else if (kept == 6'd0 || kept == 6'd63 || !((seen_keep | keep) && (seen_clear | !keep))) begin
            abandon();
          end else begin
            found <= kept;
            reach <= 5'd1;
            stage <= ROUND_LOW;
            if (phase == NULLING)
              apply(kept, 6'd0);
            else
              apply(offset(null_code, 5'd1, keep_sense), kept);
          end
        end

        // code k against k + 1
        // The dac steps away from the null code by reach on each side in turn, and the first
        // of k and k + 1 whose decision flips within that distance is the nearer. Nulling has
        // no second voltage to compare, so it keeps the code whose vote count is nearer an even split.
        ROUND_LOW: begin
          if (phase == NULLING) begin
            ones_low <= ones_next;
            stage <= ROUND_HIGH;
            apply(found + 6'd1, 6'd0);
          end else if (keep) begin
            stage <= ROUND_HIGH;
            apply(offset(null_code, reach, !keep_sense), found + 6'd1);
          end else begin
            finish_phase(found);
          end
        end

        ROUND_HIGH: begin
          if (phase == NULLING) begin
            if (imbalance(ones_next, vote_total) < imbalance(ones_low, vote_total))
              finish_phase(found + 6'd1);
            else
              finish_phase(found);
          end else if (keep) begin
            finish_phase(found + 6'd1);
          end else if (reach == REACH_LIMIT
                       || {1'b0, null_code} + {2'b0, reach} >= 7'd63
                       || {1'b0, null_code} < {2'b0, reach} + 7'd1) begin
            abandon();
          end else begin
            reach <= reach + 5'd1;
            stage <= ROUND_LOW;
            apply(offset(null_code, reach + 5'd1, keep_sense), found);
          end
        end

        default: abandon();
      endcase
    end
  end

  // slicer nulls
  // Each slicer's trim runs its own search in step with the others. Word bit j is the decision
  // of slicer j mod 4, so a word gives two decisions a slicer and a step takes votes words after
  // WORD_SETTLE words that may still carry the previous trim.
  localparam int SLICERS_TOTAL = DQS * 4;

  stage_t slicer_stage;
  logic [2:0] slicer_bit;
  logic [4:0] slicer_code [SLICERS_TOTAL];
  logic [4:0] slicer_trial [SLICERS_TOTAL];
  logic [4:0] slicer_ones [SLICERS_TOTAL];
  logic [4:0] slicer_ones_low [SLICERS_TOTAL];
  logic [SLICERS_TOTAL-1:0] slicer_seen_keep, slicer_seen_clear;
  logic [3:0] word_settle, word_count;
  logic [6:0] word_wait;
  logic slicer_running;

  logic [4:0] slicer_ones_next [SLICERS_TOTAL];
  logic [4:0] slicer_kept [SLICERS_TOTAL];
  logic [SLICERS_TOTAL-1:0] slicer_high, slicer_failed;
  logic slicer_last_word;

  for (genvar k = 0; k < SLICERS_TOTAL; k++) begin : slicer_votes
    assign slicer_ones_next[k] = slicer_ones[k] + 5'(words[k / 4][k % 4]) + 5'(words[k / 4][k % 4 + 4]);
    assign slicer_high[k] = (slicer_ones_next[k] > {1'b0, vote_total});
    assign slicer_kept[k] = slicer_high[k] ? slicer_trial[k] : slicer_code[k];
    assign slicer_failed[k] = slicer_kept[k] == 5'd0 || slicer_kept[k] == 5'd31
                              || !((slicer_seen_keep[k] | slicer_high[k]) && (slicer_seen_clear[k] | !slicer_high[k]));
    assign trim_trial[k / 4][k % 4] = slicer_trial[k];
    assign trim_result[k / 4][k % 4] = slicer_code[k];
  end

  assign slicer_last_word = word_valid && word_settle == 4'd0 && word_count + 4'd1 >= vote_total;

  function automatic logic [5:0] split(logic [4:0] count, logic [3:0] total);
    return ({count, 1'b0} >= {1'b0, total, 1'b0}) ? {count, 1'b0} - {1'b0, total, 1'b0}
                                                  : {1'b0, total, 1'b0} - {count, 1'b0};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slicer_running <= 1'b0;
      slicer_stage <= SEARCH;
      slicer_bit <= 3'd4;
      slicer_seen_keep <= '0;
      slicer_seen_clear <= '0;
      word_settle <= 4'd0;
      word_count <= 4'd0;
      word_wait <= 7'd0;
      slicers_end <= 1'b0;
      slicers_failed <= 1'b0;
      trim_load <= 1'b0;
      for (int k = 0; k < SLICERS_TOTAL; k++) begin
        slicer_code[k] <= 5'd16;
        slicer_trial[k] <= 5'd16;
        slicer_ones[k] <= 5'd0;
        slicer_ones_low[k] <= 5'd0;
      end
    end else begin
      slicers_end <= 1'b0;
      trim_load <= 1'b0;

      if (slicers_start) begin
        slicer_running <= 1'b1;
        slicer_stage <= SEARCH;
        slicer_bit <= 3'd4;
        slicer_seen_keep <= '0;
        slicer_seen_clear <= '0;
        word_settle <= 4'(WORD_SETTLE);
        word_count <= 4'd0;
        word_wait <= 7'd0;
        for (int k = 0; k < SLICERS_TOTAL; k++) begin
          slicer_code[k] <= 5'd0;
          slicer_trial[k] <= 5'd16;
          slicer_ones[k] <= 5'd0;
        end

      // no words within the time-out
      end else if (slicer_running && !word_valid && word_wait == 7'(WORD_TIMEOUT)) begin
        slicer_running <= 1'b0;
        slicers_end <= 1'b1;
        slicers_failed <= 1'b1;

      end else if (slicer_running && !word_valid) begin
        word_wait <= word_wait + 7'd1;

      end else if (slicer_running && word_settle != 4'd0) begin
        word_wait <= 7'd0;
        word_settle <= word_settle - 4'd1;

      end else if (slicer_running && !slicer_last_word) begin
        word_wait <= 7'd0;
        word_count <= word_count + 4'd1;
        for (int k = 0; k < SLICERS_TOTAL; k++)
          slicer_ones[k] <= slicer_ones_next[k];

      end else if (slicer_running) begin
        word_wait <= 7'd0;
        word_settle <= 4'(WORD_SETTLE);
        word_count <= 4'd0;
        for (int k = 0; k < SLICERS_TOTAL; k++)
          slicer_ones[k] <= 5'd0;
        case (slicer_stage)

          // a high decision means the threshold is still below the input, so the bit stays
          SEARCH: begin
            for (int k = 0; k < SLICERS_TOTAL; k++) begin
              slicer_code[k] <= slicer_kept[k];
              slicer_seen_keep[k] <= slicer_seen_keep[k] | slicer_high[k];
              slicer_seen_clear[k] <= slicer_seen_clear[k] | !slicer_high[k];
              if (slicer_bit != 3'd0)
                slicer_trial[k] <= slicer_kept[k] | (5'd1 << (slicer_bit - 3'd1));
              else
                slicer_trial[k] <= slicer_kept[k];
            end
            if (slicer_bit != 3'd0) begin
              slicer_bit <= slicer_bit - 3'd1;
            end else if (|slicer_failed) begin
              slicer_running <= 1'b0;
              slicers_end <= 1'b1;
              slicers_failed <= 1'b1;
            end else begin
              slicer_stage <= ROUND_LOW;
            end
          end

          // code k against k + 1 by the nearer even split
          ROUND_LOW: begin
            for (int k = 0; k < SLICERS_TOTAL; k++) begin
              slicer_ones_low[k] <= slicer_ones_next[k];
              slicer_trial[k] <= slicer_code[k] + 5'd1;
            end
            slicer_stage <= ROUND_HIGH;
          end

          default: begin
            for (int k = 0; k < SLICERS_TOTAL; k++) begin
              if (split(slicer_ones_next[k], vote_total) < split(slicer_ones_low[k], vote_total)) begin
                slicer_code[k] <= slicer_code[k] + 5'd1;
                slicer_trial[k] <= slicer_code[k] + 5'd1;
              end else begin
                slicer_trial[k] <= slicer_code[k];
              end
            end
            slicer_running <= 1'b0;
            slicers_end <= 1'b1;
            slicers_failed <= 1'b0;
            trim_load <= 1'b1;
          end
        endcase
      end
    end
  end

endmodule
