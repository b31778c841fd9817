# Kit flip-flop operating point

A transient that drove DFFHQNx1_ASAP7_75t_R through kit inverters failed before its first time point: dynamic gmin, true gmin and source stepping all failed and ngspice stopped with "Transient op failed". Every node voltage in the failed solution was NaN. With an ideal clock the flop failed the same way in one deck (100 ohm in series with its data input) and converged in another, so the failure followed the matrix rather than the clock source or the latch state.

The cause is in the kit's extracted netlist. Three resistors of 10 micro-ohm join nets inside DFFHQNx1 (and 251 such resistors appear across the library). Their conductance of 1e5 S beside gmin of 1e-12 S leaves the Sparse 1.3 matrix so badly scaled that the Newton iterations end in NaN. Raising those resistors to 1 milliohm, which still acts as a short, let the operating point converge in both decks that had failed, with the clock from an ideal source and through kit inverters. Selecting KLU (`.options klu`) also converged, but the fix was kept in the netlist so that the solver choice stays free.

Benches take kit cells from `kit.bench_cells`, which returns `kit.cells` with every resistor below `kit.SHORT_FLOOR` (1 milliohm) raised to it. `kit.cells` itself is unchanged. No `.ic` or `.nodeset` is needed, and the flop's first state is set by its first clock edge. The test `test_flop_reaches_operating_point` in tests/test_kit.py runs the flop deck that failed.
