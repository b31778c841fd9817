`timescale 1ps / 1fs

module clock_probe_tb;

  model_tables tables ();

  initial begin
    wait (tables.loaded == 1);
    $display("long_clock_ps = %0.4f", tables.clock_time(0));
    $display("short_clock_ps = %0.4f", tables.clock_time(1));
    $display("long_half_ps = %0.4f", tables.half_time(0, 2));
    $finish;
  end

endmodule
