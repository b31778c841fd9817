# Bench strobe operating point

The first bench strobe deck, with the drivers terminating (en low, odt high) at time zero, failed its operating point at tt: dynamic gmin, true gmin and source stepping all failed, with singular-matrix warnings at the delay line's fine-switch gates and tx_pod's code gates. The same deck with en high reached an operating point only by source stepping. The deck now starts from the all-zero state (uic) with every supply and static level rising from zero in the first 100 ps, as the lane does, and the bench driver transients do the same. No operating point is then needed, and every node settles before the first edge.
