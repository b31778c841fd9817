# tx_mux4 data timing without a hold time

The write driver datasheet gave tx_mux4's data inputs as changing after the rising edge of ph0 (d3 and d2) and after its falling edge (d1 and d0), with no earliest time. Those two edges also close the windows of d3 and d1, so a data change that arrives while the closing phase is still switching reaches the output as part of the bit before it. A write lane on transistors at ss, run outside the benches with d1 and d3 changing a few picoseconds after the phase edges at the mux pins, gave a narrower write eye at the DRAM pad on both profiles than the same lane with the data launched by a kit DFFHQNx1, which is how every bench launches them.

The cause was a port table that stated the order of the edges and not their spacing. The fix is in the datasheet alone. The port table now gives the earliest change after each phase edge as the kit flop's launch delay at each corner, from bench strobe's kit-flop deck at commit 7dbac78, and says that an earlier change narrows the eye. The circuit is unchanged, since ser8to4 launches from kit flops on ph0 and ph2. A user whose 8:4 stage is clocked from an earlier tap or launches faster than a kit flop has to keep the data inside the table.
