# rx_div phase error from two-clock latches

The first rx_div used C2MOS latches with clocked keepers, each switched by both the true and the complement clock. Bench divider gave a phase error of 0.4 ps at tt but 2.8 ps at ss, 3.4 ps at ss with wires doubled and 1.7 ps at ff, with opposite signs at ss and ff. A latch node moved only once both of its clock edges had arrived, and the keeper's fight depended on the overlap of the two clocks, so the master's delay followed the pass-gate leg and the slave's followed the inverter leg. One more fin in the clock gate's pull-up moved the error by 6 to 10 ps, which left no stable sizing. The latches were replaced by differential latches whose nodes are pulled down through NMOS stacks switched by one clock each (clock_true for the slave, clock_comp for the master), and the clock gate was resized to a 7-fin stack against a 5-fin pull-up. The same bench then gave 1 ps or less at every corner and wire load.
