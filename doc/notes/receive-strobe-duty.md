# Receive strobe duty and the read phase spacing

With equal phase loads on rx_div (its own bench puts every phase within 0.75 ps of 125 ps), the lane's read at tt still sampled at intervals alternating between 109 and 145 ps. rx_div takes both edges of its clock, so a duty error at its input is phase spacing error. The lane's read waveforms at tt (schematic, receive code 170) split it along the strobe path, as high time less half the period at mid-supply: -0.5 ps at the pads, -0.2 ps after rx_gain, -3.3 ps after rx_squarer, +5.4 ps after the read gate's NAND (which inverts) and +9.3 ps at the delay line's output. The NAND's output duty moved from +13 ps at a 0.2 V threshold to -1.7 ps at 0.5 V, so its slow falling edge through the 2-fin stack is read differently by each following gate.

An inverter after the gate (2 and 2 fins) now restores the strobe's sense, so the delay line's input rests low while the gate is closed and in the static preamble, and rx_div starts on the preamble's first rising crossing. With it the spacing at tt became 115 to 135 ps. The squarer's output still changes its duty by 10 ps between a 0.2 V and a 0.5 V threshold, so its edge is the next to sharpen. Widening the gate's stack to 4 fins was tried and broke the read deck's operating point (see the note on the lane read deck's operating point), so it was not kept. The receive path's duty error is not yet within the 3 ps that the plan gives the delay line, and the read phase spacing stays listed in signoff/pending.
