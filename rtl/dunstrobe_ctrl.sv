`timescale 1ps / 1fs

module dunstrobe_ctrl #(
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
  output logic [DQS-1:0][3:0][4:0]   slicer_trim,
  output logic                       rx_short,
  output logic                       gate,
  output logic                       div_rstb,
  output logic                       loopback,
  input  logic                       rclk,
  input  logic [DQS-1:0][3:0]        slicer_q,

  output logic                       cal_null,
  output logic                       cal_up,
  output logic                       cal_down,
  output logic [5:0]                 cal_dac_code,
  output logic [5:0]                 cal_trial,
  input  logic                       cal_q,

  output logic [1:0]                 dram_command,
  output logic                       dram_vref_write,
  output logic [5:0]                 dram_vref
);

endmodule
