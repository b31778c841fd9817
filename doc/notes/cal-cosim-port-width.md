# Calibration co-simulation hung at time zero

The first closed-loop deck of bench cal never left time zero, and ngspice spent minutes at the start of the transient with the calibration engine in d_cosim, even with every transistor removed from the deck. The engine's wrapper had one 38-bit output vector. The Icarus shim of d_cosim keeps one 32-bit value word for each port, and a wider port leaves it waiting for a time step that never comes. Outputs of 26 bits, with the result codes printed to the log by the wrapper instead of driven as outputs, run at once. The run that showed it was the plumbing deck of bench cal at tt with the slice replaced by a resistor, and the fix was checked with a comparator held low, which ended with every fail flag set after 24 ns.
