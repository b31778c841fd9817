# rx_slicer operating point lost at ff with slvt varactors

The trim varactors were first slvt devices with drain and source tied to their plate. At ff (0 C, 0.735 V) bench slicer stopped at trim codes 0 and 15 because ngspice found no operating point, after singular-matrix warnings on the varactors' internal drain nodes and failed gmin and source stepping. The same decks converged with the varactors removed, and with lvt varactors in their place, so the slvt devices at zero drain-source bias left those internal nodes too weakly tied at that corner. The varactors are now lvt, which costs about 5 % of trim step, recovered by a 7-fin tail in place of 6. Short runs at codes 0, 7, 15, 16, 24 and 31 and both input signs then started and finished at tt, ss and ff, and cal_comp did too. At ff with a 10 ps maximum step the kit inverters of the bench clock driver still stop the transient, while 5 ps runs.
