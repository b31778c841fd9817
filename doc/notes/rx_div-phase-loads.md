# rx_div phases loaded unequally

The first rx_div carried a balance load of 62 NMOS and 62 PMOS fins and eight wire loads on rph0 and rph2, to match sixteen des4to8 capture-flop clock pins that bench divider hung on rph1 and rph3. The lane has no such flops, so there rph0 and rph2 were the heavier phases. With one rx_slicer on each phase and nothing else, bench divider's deck gave spacings of 119.6 and 130.4 ps at tt (phase error 5.42 ps, of which 4.85 ps from the divider's own delays), while the old bench, with the flop load, gave 0.40 ps. The sign-off run's ss read showed the same fault as spacings between 110 and 146 ps.

The balance devices were removed. rph0 to rph3 now carry slicer clocks only, and des4to8 takes its own output, rclk, from a buffer off master_true. The buffer's first inverter is one of four identical taps, one on each latch node, so the four latch nodes stay equally loaded. Bench divider loads each phase with one rx_slicer and the clock-pin replica of seven more (bench/slicer_clock_load.sp), the subcircuit meant for the lane's phases too. Bench divider then gives 0.75 ps or less at tt, ss and ff with either wire load, and a skew of the four phase delays of 0.72 ps or less. The divider's datasheet section has the table.

The figures above for the old netlist come from bench divider's deck at tt, wires 1, with rx_div taken from the previous revision and the replicas and rclk load removed.
