# rx_slicer trim DAC short of range

The first trim DAC switched binary-weighted varactors on one integration node, their plates driven by single-fin gates. At tt and 0.4 V common mode its 15 steps reached 32 mV at best, with a first step of 3.9 mV, because each larger varactor saw its plate bounce through a weak driver and added capacitance compressed the offset at high codes. A current trim of series NMOS stacks with gates at VDD gave 2.9 mV steps at 0.4 V but 7.9 mV at 0.3 V and 0.8 mV at 0.5 V, since its current does not follow the input pair's transconductance. The DAC now puts the code's varactors on side_p and its complement on side_n, so the total capacitance is the same at every code, with each plate held by an inverter of one fin for every four varactor fins. The full table of bench slicer at tt then gave steps of 2.69 to 3.07 mV over all 32 codes and a range of 46.1 mV down and 43.0 mV up.
