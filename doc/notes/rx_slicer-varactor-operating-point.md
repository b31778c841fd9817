# rx_slicer operating point lost at ff

The trim varactors are MOS devices with drain and source tied to their plate. At ff (0 C, 0.735 V) bench slicer stopped at trim codes 0 and 15 with slvt varactors because ngspice found no operating point, after singular-matrix warnings on the varactors' internal drain and thermal nodes and failed gmin and source stepping, with every node voltage ending as NaN. The same decks converged with the varactors removed and with lvt varactors, so the varactors were changed to lvt, which costs about 5 % of trim step, and the tail went from 6 to 7 fins to win it back. Later ff runs still stopped at codes 0 and 1, and neither more gmin or source steps, tying the thermal terminal to VSS, nor a shunt of 1e15 ohm on every node cured all of them. The bench now skips the operating point and ramps the supply and the static inputs from zero before the first clock edge, and the ff run of bench slicer then completed at every code and level it visits.
