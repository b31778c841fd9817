`timescale 1ps / 1fs

module rx_fifo #(
  parameter int WIDTH = 64
) (
  input  logic             write_clk,
  input  logic             read_clk,
  input  logic             rst_n,
  input  logic             write,
  input  logic [WIDTH-1:0] write_data,
  input  logic             read,
  output logic [WIDTH-1:0] read_data,
  output logic             empty,
  output logic             overflow
);

  logic [WIDTH-1:0] entries [4];
  logic [2:0] write_pointer, write_gray, read_pointer, read_gray;
  logic [2:0] read_gray_meta, read_gray_sync, write_gray_meta, write_gray_sync;
  logic full;

  function automatic logic [2:0] to_gray(logic [2:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // write side
  assign full = (write_gray == {~read_gray_sync[2:1], read_gray_sync[0]});

  always_ff @(posedge write_clk or negedge rst_n) begin
    if (!rst_n) begin
      read_gray_meta <= 3'd0;
      read_gray_sync <= 3'd0;
    end else begin
      read_gray_meta <= read_gray;
      read_gray_sync <= read_gray_meta;
    end
  end

  always_ff @(posedge write_clk or negedge rst_n) begin
    if (!rst_n) begin
      write_pointer <= 3'd0;
      write_gray <= 3'd0;
      overflow <= 1'b0;
    end else if (write) begin
      if (full) begin
        overflow <= 1'b1;
      end else begin
        write_pointer <= write_pointer + 3'd1;
        write_gray <= to_gray(write_pointer + 3'd1);
      end
    end
  end

  always_ff @(posedge write_clk)
    if (write && !full)
      entries[write_pointer[1:0]] <= write_data;

  // read side
  always_ff @(posedge read_clk or negedge rst_n) begin
    if (!rst_n) begin
      write_gray_meta <= 3'd0;
      write_gray_sync <= 3'd0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
    end
  end

  assign empty = (read_gray == write_gray_sync);
  assign read_data = entries[read_pointer[1:0]];

  always_ff @(posedge read_clk or negedge rst_n) begin
    if (!rst_n) begin
      read_pointer <= 3'd0;
      read_gray <= 3'd0;
    end else if (read && !empty) begin
      read_pointer <= read_pointer + 3'd1;
      read_gray <= to_gray(read_pointer + 3'd1);
    end
  end

endmodule
