# Read training chose a run that lost the burst's end

Bench logic on the model at tt (typical tables) trained rx_delay 118 with a bit-slip of 7 on every DQ, and the host's reads then returned a word of preamble bits ahead of the data and never the burst's second word (1379 failed checks of 2090). At that delay rph0 samples the preamble's last bit, so the burst's last bit is sampled on an edge that no later rph1 follows, and the words are framed one late. The step kept the widest run at any shift of 0 or more, and the run at that shift was as wide as the run at shift 0 (rx_delay 250) or wider.

Read training now accepts only shift 0, at which rph0 samples bit 0 and the burst's last decision is completed on the last strobe edge, and bit-slip stays 0 after training. The model trains at rx_delay 250 and every host read since has been exact.
