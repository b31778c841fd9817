# Model training chose reads beyond the preamble's reach

With the first version of the model's own training sequence, the SystemVerilog harness read 500 of 1024 bits wrong on both profiles at ff_hot_low and 477 on the short profile at ss_passives_low, while the sequence's own estimate read every bit right. The sequence judged each receive code on a repeated PRBS7, where every bit has a strobe edge before it, and at ff_hot_low it took rx_delay 398, where each edge samples the bit four UI after its own. A burst has only two preamble edges, so bits 0 and 1 were never sampled. Its write training likewise took write offsets up to 5 at ss with wires doubled, where the logic's offset reaches 3. The sequence now passes only receive codes whose shift is 0 to 2 and transmit codes whose offset is 0 to 3, and the harness then read every bit right at every corner run.

The same change showed that at ss the first receive sweep, at the VREF estimated from the read levels, found no code that passed on all eight DQs together, because the DQs' chain offsets (10 mV sigma) move their eyes apart. The sweep is now repeated once at the trained VREF, as the write sweep already was, and a training failure is counted only when the second sweep finds nothing.
