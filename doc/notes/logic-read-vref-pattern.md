# Read VREF walked on bursts that missed the worst zero

Bench logic at tt on the typical tables ran 1431 checks with 1 failure. In the case with a spurious strobe edge and a chain offset of 6d - 20 mV on DQ d, the read VREF codes came out 14, 15, 15, 15, 17, 18, 19, 19 against 17 on every DQ without offsets. DQ 3, at -2 mV (-0.3 codes), landed 1.7 codes below its nominal code plus its offset, where the check allows 1.5.

The walk's edges showed the cause. Without offsets every DQ passed from code 10 to 24. With offsets DQ 3 passed from 8 to 23, two codes lower at the low edge and one at the high edge, for an offset of a third of a code. Each VREF step was judged on four bursts of the DRAM's running PRBS7, 64 of its 127 bits, and each step read other bursts.

A trial logged the slicer input of every bit at rx_delay 168 over 254 reads of the DRAM's pattern, which covers each of the 127 ways a 16-bit burst can start in the pattern twice. The highest zero of a burst ranged from 92.5 to 140.1 mV, and only 12 of the 127 bursts came within 5 mV of the worst. The lowest one of a burst ranged from 239.0 to 258.0 mV, and 64 of the 127 held the worst one, a one after the idle bus with a zero after it. The worst zero came from burst 1011010110111101 (wire order) at its bit 14, after ten ones in fourteen bits and before a one. Over all 254 bursts DQ 3's eye ran from code 10 to 23, centred 16.8, and the eye without offsets from 11 to 24, centred 17.1. The eye moves with the offset as a whole, so the check's reference was right. A window of four consecutive bursts put DQ 3's low edge at 7, 8, 9 or 10, and one of eight bursts at 8, 9 or 10. The walk stops at the first step that fails, so a step that happened to miss the worst zero moved the low edge out, and more bursts a step would only make this rarer.

The read VREF is now trained last, after the write eye. Training writes one burst, the PRBS7 burst from seed 0x2D (1011010110111101, the burst above), into the DRAM's FIFO and reads it back whole at every VREF step, two reads a step. Every step then sees the same bits, so the edges are the eye of that burst, which on the model at tt is also the eye over every burst of the running pattern. The sequence stores its codes only once every step has passed.

With this change bench logic runs 1431 checks with no failure. Without offsets every DQ passes from code 11 to 24 (VREF 17). With offsets the codes are 14, 15, 16, 16, 17, 18, 19, 20, at most 0.7 codes from nominal plus offset, and the edges of DQs 0 and 3 to 7 equal those of the 254-burst sweep. Training takes 9.33 us on the long profile and 9.87 us on the short one, against 9.89 and 11.00 us before.

The timing stand-in of tests/slice_standin.sv shows the same. With each zero lifted 10 mV for each one among the four bits before it, the walk on the running pattern put the low edges of DQs 1, 2, 4 and 6 a code below the running pattern's eye, and the walk on the VREF burst puts every DQ's edges on that burst's eye, which tests/test_rtl_train.py checks.
