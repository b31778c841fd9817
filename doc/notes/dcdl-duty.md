# dcdl output duty error

The review of the first landing (design review, section "Review of the first landing", finding L11) found that the delay line added 11 to 13 ps of duty error to the write strobe at every code and corner. The return gate of element 0, a NAND2 of 4 n fins in a stack and 5 p fins, drove the 55 fins of the rvt fine buffer, so its stacked fall took 24 ps against a 15 ps rise. Bench dcdl on that design at tt with single wires measures a fall delay 5.5 ps longer than the rise delay, the output's duty error for an input of exact half duty. Widening the buffer's pull-up alone nulled ss but left 10.7 ps at tt, because the error came from slow edges into a gate whose threshold moves with the corner.

A step gate, an lvt NAND2 of 10 n and 12 p fins, now sits between the return gate and the buffer. It is inverting, so the three NAND2 gates of the select became one and-or-invert gate, which restores the line's polarity. The first and-or-invert gate had 4 n and 8 p fins in its stacks, and the line's error turned to -3.4 to -4.2 ps at tt, -4.7 to -5.7 ps at ss with wires doubled and -2.5 to -3.5 ps at ff over ten codes. Splitting the delay by stage at code 0 showed the select's rise at 6.6 ps against a 10.0 ps fall at tt and 9.4 against 14.5 ps at ss, while the remaining stages summed to -0.1 ps at tt, -0.6 ps at ss and 0.3 ps at ff. With 5 n and 6 p fins the select's two edges agree and the same ten codes give 0.3 to 1.0 ps at tt, 1.0 to 2.0 ps at ss with wires doubled and 0.0 to 1.1 ps at ff. The bench figures at every corner and wire load are in the delay line's datasheet. The stage split and the ten-code runs are in the dcdl run folder.
