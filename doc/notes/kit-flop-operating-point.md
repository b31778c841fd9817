# Kit flip-flop operating point

A transient that drove DFFHQNx1_ASAP7_75t_R through kit inverters failed before its first time point. Dynamic gmin, true gmin and source stepping all failed, ngspice stopped with "Transient op failed", and every node voltage of the failed solution was NaN. With an ideal clock the flop failed the same way in one deck (100 ohm in series with its data input) and converged in another, so the failure followed the matrix rather than the clock source or the latch state.

Two things in the deck set the matrix's range. The kit's extraction joins some nets with 10 micro-ohm resistors, three of them inside DFFHQNx1 and 251 across the library, which stamp 1e5 S. At the same time some flop nodes reach a rail only through the leakage of off FinFETs, which falls to picosiemens and below at the ff corner's 0 C. The span exceeds double precision, so the Sparse 1.3 factorisation yields NaN on the first iterations. KLU (`.options klu`) failed in the same way on the largest deck.

Raising the shorts to 1 milliohm fixed every small deck at tt, ss and ff but left the driver bench's short-profile deck failing at ff. A shunt of 1 gigaohm from every node to ground (`.options rshunt=1e9`) fixed every deck, with or without the raised shorts. The shunt draws under a nanoampere a node, which no bench figure resolves except a leakage measurement. No `.ic` or `.nodeset` is needed, and each flop's state is set by its first clock edge.

Benches take kit cells from `kit.bench_cells`, which returns the option line followed by `kit.cells` with every resistor below 1 milliohm raised to it. `kit.cells` itself is unchanged. The test `test_flop_reaches_operating_point` in tests/test_kit.py runs the flop deck at ff. The failing decks came from the driver bench at ff (bench/driver.py, short profile).
