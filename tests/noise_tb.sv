`timescale 1ps / 1fs

module noise_tb;

  model_tables tables ();
  model_noise noise ();

  integer draws = 4000;

  initial begin
    real value, sum, squares, zeros;
    void'($value$plusargs("draws=%d", draws));
    wait (tables.loaded == 1);
    sum = 0.0;
    squares = 0.0;
    zeros = 0;
    for (int k = 0; k < draws; k++) begin
      value = noise.volts();
      sum += value;
      squares += value * value;
      if (value == 0.0) zeros++;
    end
    $display("noise_volts_mean = %0.9g", sum / draws);
    $display("noise_volts_sigma = %0.9g", $sqrt(squares / draws - sum * sum / draws / draws));
    $display("noise_zeros = %0d", zeros);
    sum = 0.0;
    squares = 0.0;
    for (int k = 0; k < draws; k++) begin
      value = noise.jitter();
      sum += value;
      squares += value * value;
    end
    $display("noise_jitter_sigma = %0.9g", $sqrt(squares / draws - sum * sum / draws / draws));
    $display("noise_first = %0.9g", noise.volts());
    $finish;
  end

endmodule
