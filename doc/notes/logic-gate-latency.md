# Read gate out of reach after the model's command timing moved

The read gate was swept over 16 UI after a read latency that the bench set. When the model began to take DRAM commands on the falling edge of clk_word, its bursts arrived 500 ps earlier, the last passing opening fell on the first one of the sweep, and gate training failed (FAIL 0x10) at tt on the typical tables.

Gate training now sweeps the read latency in words and the gate delay in UI together, from 0 to 126 UI after the command, and stores both in the profile's GATE_DELAY register. The model trains at 4 words and 6 UI, and the stand-in at the same.
