# rx_slicer trim DAC short of range

The first trim DAC switched binary-weighted slvt varactors on one integration node, their plates driven by single-fin gates. At tt and 0.4 V common mode its 15 steps reached only 26 mV with a first step of 3.9 mV, because each larger varactor saw its plate bounce through a weak driver and added capacitance compressed the offset at high codes. A current trim of series NMOS stacks with gates at VDD gave 2.9 mV steps at 0.4 V but 7.9 mV at 0.3 V and 0.8 mV at 0.5 V, since its current does not follow the input pair's transconductance. The DAC now puts the code's varactors on side_p and its complement on side_n, so the total capacitance is the same at every code, with each plate held by an inverter of one fin for every four varactor fins. The bench slicer table at tt then gave steps of 2.7 to 3.0 mV and a range of -46 to +43 mV over all 32 codes.
