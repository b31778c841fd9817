# rx_slicer operating point lost at ff

The trim varactors are MOS devices with drain and source tied to their plate. At ff (0 C, 0.735 V) bench slicer stopped at trim codes 0 and 15 with slvt varactors because ngspice found no operating point, after singular-matrix warnings on the varactors' internal drain and thermal nodes and failed gmin and source stepping. The same decks converged with the varactors removed and with lvt varactors, so the varactors were changed to lvt, which costs about 5 % of trim step, and the tail went from 6 to 7 fins to win it back. A later ff run still stopped at code 1 with the lvt varactors, and neither more gmin or source steps nor tying the thermal terminal to VSS helped. A shunt of 1e15 ohm on every node (`.option rshunt=1e15`) let every failing deck converge, so the slicer bench sets it, and every deck that holds rx_slicer or cal_comp should set it too. At ff with a 10 ps maximum step the bench's kit clock inverters also stop the transient, while 5 ps runs.
