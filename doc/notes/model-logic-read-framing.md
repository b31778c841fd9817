# Logic trained on the model reads out of frame

The first run of dunstrobe_ctrl on the SystemVerilog model (bench model at tt, model/ctrl_harness.sv) finished calibration, slicer nulls, read-gate and read training on the long profile in 11.7 us, then set its write-training fail flag (FAIL 64). Read training ended at rx_delay 118 with a bit slip of 7 on every DQ, and 64 reads of the DRAM's PRBS7 afterwards gave 3648 wrong bits of 8192, each burst's first word all zero. The same logic passed with its own timing stand-in at rx_delay 122 and slip 0.

In the model a sampling edge comes strobe_receive_ps (140 ps) plus the receive delay line after the strobe edge at the pad, while the data reaches the slicers receive_delay_ps (88 ps) after the pad, so at delay code 0 (53 ps) a strobe edge already samples 105 ps into its own bit, and every code whose sample sits near an eye centre is one where an edge samples a later bit. The preamble's edges then sample the first bits, as the DRAM model's preamble toggle is there to allow, and a logic that takes only read shifts of 0 or more frames its words late.

With the logic as it stood at the later corner runs, the long profile trains and reads 8192 bits with no error at every corner and wire load run (tt, ss, ff, wires 1 and 2, and the four crossed corners), in 15.6 to 17.3 us. The short profile still sets the read-training fail flag (FAIL 32) at every corner and reads 1192 to 1216 bits of 8192 wrong. The short channel brings the read data and strobe about 280 ps earlier than the long one, so the next thing to check is whether the logic's read window, set from the read latency register, still holds the burst's first decisions there. The model's own sequence and the SystemVerilog harness read the short profile without error at the same corners, so bench model returns their codes, and model.errors counts the logic's errors.
