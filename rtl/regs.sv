`timescale 1ps / 1fs

module regs
  import dunstrobe_map::*;
#(
  parameter int DQS = 8
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic [7:0]               address,
  input  logic                     write,
  input  logic [31:0]              write_data,
  output logic [31:0]              read_data,

  input  logic                     busy,
  input  logic                     done,
  input  logic                     overflow,
  input  logic [7:0]               fail,
  input  logic [5:0]               null_code,
  input  logic [15:0]              errors,
  input  logic                     mark_trained,
  input  logic                     trim_load,
  input  logic [DQS-1:0][3:0][4:0] trim_value,

  output logic                     profile,
  output logic [3:0]               votes,
  output logic [3:0]               write_latency,
  output logic [6:0]               seed,
  output logic                     errors_clear,
  output logic                     seed_load,
  output logic                     command_valid,
  output logic [1:0]               command,
  output logic                     dram_vref_load,
  output logic [DQS-1:0][3:0][4:0] trim,

  output logic [5:0]               pu_code,
  output logic [5:0]               pd_code,
  output logic [5:0]               odt_code,
  output logic                     odt_read,
  output logic                     odt_write,
  output logic                     trained,
  output logic [8:0]               tx_delay,
  output logic [8:0]               rx_delay,
  output logic [3:0]               gate_delay,
  output logic [3:0]               read_latency,
  output logic [5:0]               dram_vref,
  output logic [DQS-1:0][5:0]      vref_read,
  output logic [DQS-1:0][2:0]      bit_slip,
  output logic [DQS-1:0][1:0]      write_offset
);

  logic [5:0] pu_store [2];
  logic [5:0] pd_store [2];
  logic [5:0] odt_store [2];
  logic [1:0] odt_read_store, odt_write_store, trained_store;
  logic [8:0] tx_store [2];
  logic [8:0] rx_store [2];
  logic [3:0] gate_store [2];
  logic [3:0] latency_store [2];
  logic [5:0] dram_vref_store [2];
  logic [5:0] vref_store [2][DQS];
  logic [2:0] slip_store [2][DQS];
  logic [1:0] offset_store [2][DQS];
  logic [8:0] left_store [2][DQS];
  logic [8:0] right_store [2][DQS];
  logic [5:0] low_store [2][DQS];
  logic [5:0] high_store [2][DQS];
  logic floor_store [2][DQS];
  logic [8:0] write_left_store [2][DQS];
  logic [8:0] write_right_store [2][DQS];
  logic [5:0] dram_low_store [2][DQS];
  logic [5:0] dram_high_store [2][DQS];
  logic [19:0] trim_store [DQS];

  logic side, trim_address;
  logic [7:0] offset, group;
  logic [3:0] lane;
  logic [2:0] trim_lane;
  logic lane_valid;

  assign side = address[7];
  assign offset = {1'b0, address[6:0]};
  assign group = {1'b0, address[6:4], 4'd0};
  assign lane = address[3:0];
  assign lane_valid = (int'(lane) < DQS);
  assign trim_lane = address[2:0];
  assign trim_address = (address[7:3] == TRIM[7:3]) && (int'(trim_lane) < DQS);

  // selected profile
  assign pu_code = pu_store[profile];
  assign pd_code = pd_store[profile];
  assign odt_code = odt_store[profile];
  assign odt_read = odt_read_store[profile];
  assign odt_write = odt_write_store[profile];
  assign trained = trained_store[profile];
  assign tx_delay = tx_store[profile];
  assign rx_delay = rx_store[profile];
  assign gate_delay = gate_store[profile];
  assign read_latency = latency_store[profile];
  assign dram_vref = dram_vref_store[profile];

  for (genvar d = 0; d < DQS; d++) begin : lanes
    assign vref_read[d] = vref_store[profile][d];
    assign bit_slip[d] = slip_store[profile][d];
    assign write_offset[d] = offset_store[profile][d];
    assign trim[d] = trim_store[d];
  end

  // register writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      profile <= 1'b0;
      votes <= 4'd15;
      write_latency <= 4'd0;
      seed <= 7'h7f;
      errors_clear <= 1'b0;
      seed_load <= 1'b0;
      command_valid <= 1'b0;
      command <= 2'd0;
      dram_vref_load <= 1'b0;
      for (int d = 0; d < DQS; d++)
        trim_store[d] <= {4{5'd16}};
      for (int p = 0; p < 2; p++) begin
        pu_store[p] <= (p == 0) ? 6'd32 : 6'd16;
        pd_store[p] <= (p == 0) ? 6'd32 : 6'd16;
        odt_store[p] <= 6'd32;
        tx_store[p] <= 9'd0;
        rx_store[p] <= 9'd0;
        gate_store[p] <= 4'd0;
        latency_store[p] <= 4'd0;
        dram_vref_store[p] <= (p == 0) ? 6'd15 : 6'd30;
        for (int d = 0; d < DQS; d++) begin
          vref_store[p][d] <= 6'd20;
          slip_store[p][d] <= 3'd0;
          offset_store[p][d] <= 2'd0;
          left_store[p][d] <= 9'd0;
          right_store[p][d] <= 9'd0;
          low_store[p][d] <= 6'd0;
          high_store[p][d] <= 6'd0;
          floor_store[p][d] <= 1'b0;
          write_left_store[p][d] <= 9'd0;
          write_right_store[p][d] <= 9'd0;
          dram_low_store[p][d] <= 6'd0;
          dram_high_store[p][d] <= 6'd0;
        end
      end
      odt_read_store <= 2'b11;
      odt_write_store <= 2'b01;
      trained_store <= 2'b00;
    end else begin
      errors_clear <= 1'b0;
      seed_load <= 1'b0;
      command_valid <= 1'b0;
      dram_vref_load <= 1'b0;
      if (mark_trained)
        trained_store[profile] <= 1'b1;
      if (trim_load)
        for (int d = 0; d < DQS; d++)
          trim_store[d] <= trim_value[d];
      if (write) begin
        case (address)
          CONTROL: begin
            profile <= write_data[0];
            votes <= write_data[7:4];
          end
          COMMAND: begin
            command_valid <= (write_data[1:0] != 2'd0);
            command <= write_data[1:0];
            dram_vref_load <= write_data[8];
          end
          LATENCY: write_latency <= write_data[7:4];
          PATTERN: begin
            seed <= write_data[6:0];
            seed_load <= 1'b1;
          end
          ERRORS: errors_clear <= 1'b1;
          default: ;
        endcase
        if (trim_address)
          trim_store[trim_lane] <= write_data[19:0];
        case (offset)
          CODES: begin
            pu_store[side] <= write_data[5:0];
            pd_store[side] <= write_data[13:8];
            odt_store[side] <= write_data[21:16];
          end
          TX_DELAY: tx_store[side] <= write_data[8:0];
          RX_DELAY: rx_store[side] <= write_data[8:0];
          GATE_DELAY: begin
            gate_store[side] <= write_data[3:0];
            latency_store[side] <= write_data[11:8];
          end
          MODE: begin
            odt_read_store[side] <= write_data[0];
            odt_write_store[side] <= write_data[1];
          end
          DRAM_VREF: dram_vref_store[side] <= write_data[5:0];
          default: ;
        endcase
        if (lane_valid)
          case (group)
            LANE: begin
              vref_store[side][lane] <= write_data[5:0];
              slip_store[side][lane] <= write_data[10:8];
              offset_store[side][lane] <= write_data[13:12];
            end
            DELAY_EDGES: begin
              left_store[side][lane] <= write_data[8:0];
              right_store[side][lane] <= write_data[24:16];
            end
            VREF_EDGES: begin
              low_store[side][lane] <= write_data[5:0];
              high_store[side][lane] <= write_data[13:8];
              floor_store[side][lane] <= write_data[15];
            end
            WRITE_EDGES: begin
              write_left_store[side][lane] <= write_data[8:0];
              write_right_store[side][lane] <= write_data[24:16];
            end
            DRAM_EDGES: begin
              dram_low_store[side][lane] <= write_data[5:0];
              dram_high_store[side][lane] <= write_data[13:8];
            end
            default: ;
          endcase
      end
    end
  end

  // register reads
  always_comb begin
    read_data = 32'd0;
    case (address)
      CONTROL: read_data = {24'd0, votes, 3'd0, profile};
      STATUS: read_data = {28'd0, overflow, trained, done, busy};
      FAIL: read_data = {24'd0, fail};
      CALIBRATION: read_data = {26'd0, null_code};
      LATENCY: read_data = {24'd0, write_latency, 4'd0};
      PATTERN: read_data = {25'd0, seed};
      ERRORS: read_data = {16'd0, errors};
      default: ;
    endcase
    if (trim_address)
      read_data = {12'd0, trim_store[trim_lane]};
    case (offset)
      CODES: read_data = {10'd0, odt_store[side], 2'd0, pd_store[side], 2'd0, pu_store[side]};
      TX_DELAY: read_data = {23'd0, tx_store[side]};
      RX_DELAY: read_data = {23'd0, rx_store[side]};
      GATE_DELAY: read_data = {20'd0, latency_store[side], 4'd0, gate_store[side]};
      MODE: read_data = {29'd0, trained_store[side], odt_write_store[side], odt_read_store[side]};
      DRAM_VREF: read_data = {26'd0, dram_vref_store[side]};
      default: ;
    endcase
    if (lane_valid)
      case (group)
        LANE: read_data = {18'd0, offset_store[side][lane], 1'b0, slip_store[side][lane], 2'd0,
                           vref_store[side][lane]};
        DELAY_EDGES: read_data = {7'd0, right_store[side][lane], 7'd0, left_store[side][lane]};
        VREF_EDGES: read_data = {16'd0, floor_store[side][lane], 1'b0, high_store[side][lane], 2'd0,
                                 low_store[side][lane]};
        WRITE_EDGES: read_data = {7'd0, write_right_store[side][lane], 7'd0, write_left_store[side][lane]};
        DRAM_EDGES: read_data = {18'd0, dram_high_store[side][lane], 2'd0, dram_low_store[side][lane]};
        default: ;
      endcase
  end

endmodule
