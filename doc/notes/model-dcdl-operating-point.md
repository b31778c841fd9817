# Model delay-line deck without an operating point

bench/model_dcdl.sp first started from a DC operating point with the supplies at VDD. At tt codes (0,0) and (0,15) converged only by source stepping, and (1,0) failed with "Timestep too small" at the kit input inverter's internal node, so three of the six delay points were missing. As bench dcdl does, the supplies now ramp from zero in 20 ps and the transients start with uic. The line then sends start-up edges to its output before the first input edge (at code 31 the last one leaves at 485 ps), so the measurement takes the last two output edges, the first of them rising after the input's rising edge, and the run ends 2.1 ns in, which leaves 1 ns after the falling input edge for the longest delay at ss with wires doubled.
