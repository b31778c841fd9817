# Driver released before a late DQ's last bits

After the read VREF step was moved behind write training (note "Read VREF walked on bursts that missed the worst zero"), the timing stand-in of tests/slice_standin.sv failed every training with FAIL 0x20. It trains a write offset of 3 UI, and the VREF burst read back from the DRAM's FIFO had bits 13 to 15 at 0.

A write offset of k sends a DQ's bits k UI after the strobe's framing, so the last k bits leave in the word after the last one. drive_en fell one word after the last word, which at an offset of 3 is the end of bit 15. The stand-in samples drive_en once for each four UIs and lost the last three bits. The model samples it at every UI and kept them, with no margin. Write training had not shown it, because it compares a read back only over the bits that the DRAM's lateness leaves in the burst, and the host's writes in bench logic ran at an offset of 1.

drive_en now stays high one word longer when any DQ has a write offset, and the termination stays off for that word. The stand-in then trains with every bit of the VREF burst read back, and on the model's tables of every corner run the host's writes at offsets of 1 to 3 read back without error.
