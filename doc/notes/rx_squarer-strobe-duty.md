# Received strobe squared by a plain inverter

A kit INVx1 on rx_gain's outp was first used to square the 4 GHz strobe. The output swings between about 0.35 and 0.70 V at tt, centred near 0.53 V for the slicers, while the inverter trips near 0.3 V. Bench receiver gave a duty error of 65 ps at tt with the first rx_gain, and with the final rx_gain the inverter never switches at tt and ff and gives 113 ps at ss. The differential signal was correct, with 0.7 ps of duty error at rx_gain's outputs. A new block, rx_squarer, senses both outputs with a self-biased complementary amplifier and drives a CMOS inverter, and bench receiver gives a duty error of 2.1 ps or less at its output at tt, ss and ff.
