# Write training found no eye at bit 0

Bench logic on the model at tt (typical tables) ended write training with FAIL 0x40. With the strobe nibble 1010 read as d3..d0, the strobe's first crossing fell at the start of bit 1, so the DRAM filled its FIFO from bit 1. After the framing was changed to 1, 0, 1, 0 in wire order (d0 = 1, as the model's harness sends it), the eye in which the DRAM takes bit 0 on its first crossing ran from transmit code 0 to about 40 and was clipped at code 0, because the strobe's launch and delay line at code 0 already put its crossing late in the bit. The eyes in which the DRAM takes each bit one, two or three UI late were whole (codes 72 to 184, 208 to 304, 352 to 448).

Each DQ now has a write offset of 0 to 3 UI that sends its bits that many UIs after the strobe's framing. Write training accepts a read back that is up to three bits late, keeps the widest run at one lateness for every DQ, and sets each DQ's write offset to its lateness, so the DRAM takes bit 0 on its first crossing. The model trains at tx_delay 128 with an offset of 1 UI, and every write read back since has been exact.
