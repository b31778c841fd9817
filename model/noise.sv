`timescale 1ps / 1fs

module model_noise ();

  // $dist_normal draws integers, so a unit draw is taken as millionths
  localparam int SCALE = 1000000;

  integer seed = 1;
  bit noiseless = 0;

  initial begin
    void'($value$plusargs("noise_seed=%d", seed));
    noiseless = $test$plusargs("noiseless");
  end

  function automatic real draw(input real sigma);
    if (noiseless) return 0.0;
    return sigma * $dist_normal(seed, 0, SCALE) / SCALE;
  endfunction

  // voltage noise at the pad, V
  function automatic real volts;
    return draw(1e-3 * tables.noise_mv);
  endfunction

  // jitter of a sampling instant, ps
  function automatic real jitter;
    return draw(tables.jitter_ps);
  endfunction

endmodule
