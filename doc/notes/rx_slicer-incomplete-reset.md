# rx_slicer integration nodes not reset at ss

With a single-fin reset device on each integration node, the offset search of bench slicer at ss (trim code 1, 0.4 V common mode) found decisions alternating between high and low over a 1 mV ramp, so no threshold could be counted. A probe of the nodes just before each clock rise showed side_n 17 mV below side_p, and side_n moved by 3 mV with the previous decision. The trim varactors put about 4 fF on each integration node, which a single fin at 100 C cannot recharge in the 250 ps low phase. Each node now has a 2-fin reset device, and the same probe shows the two nodes within 3 mV of each other whatever the previous decision, with the threshold moving by less than 0.1 mV between decisions.
