# Logic trained on the model reads one word late

dunstrobe_ctrl, trained on the SystemVerilog model at tt (bench model, model/ctrl_harness.sv), finishes calibration, slicer nulls, read-gate and read training on the long profile in 11.7 us, then sets its write-training fail flag (FAIL 64). Its read training ends at rx_delay 118 with a bit slip of 7 on every DQ, and 64 reads of the DRAM's PRBS7 afterwards give 3648 wrong bits of 8192, each burst's first word all zero. On the short profile read training fails (FAIL 32). The same logic passes with its own timing stand-in at rx_delay 122 and slip 0.

In the model a sampling edge comes strobe_receive_ps (140 ps) plus the receive delay line after the strobe edge at the pad, while the data reaches the slicers receive_delay_ps (88 ps) after the pad, so at delay code 0 (52.6 ps) a strobe edge already samples 105 ps into its own bit, and every code whose sample sits near an eye centre is one where an edge samples the bit after its own. The preamble's second edge then samples bit 0, as the DRAM model's preamble toggle is there to allow. The logic accepts only read shifts of 0 or more, so it trains at shift 7, where it compares nine bits, and its words are framed one word late. The next attempt is on the logic's side: a read window that opens early enough to take the preamble edges' decisions, and read shifts down to -2. Until then bench model returns the codes of its own training sequence and counts the logic's errors in model.errors.
