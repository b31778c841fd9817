# Lane run time and time step

The first lane deck held both slices whole in every run and took its maximum time step from the 1 ps print step. A 6 ns pilot run then cost about 13 CPU minutes on a loaded machine, which put one lane corner near two hours and the sign-off run past CI's limit. The cause was the count of BSIM-CMG devices evaluated at every step (about 2,700, of which the idle direction's delay line, DACs and slicers were more than half) and the 1 ps step.

The lane now runs a write deck with the transmit halves of both slices and a read deck with the receive halves and the drivers as termination, and it allows a 5 ps maximum step. With the kit's CDL cells as clock and flop drivers, a 5 ps step stopped on "timestep too small" at a kit inverter output (phase0_b) in the write deck. The extracted kit cells, with their 10 micro-ohm shorts raised to 1 milliohm and rshunt set (see the note on the kit flip-flop operating point), ran the same deck to its end at about 30 CPU seconds per simulated nanosecond.
