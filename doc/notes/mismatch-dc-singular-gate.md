# Singular operating point in the mismatch run's DC deck

The first run of bench mismatch at tt over 32 seeds stopped at seed 7 in its DC deck (bench/mismatch_dc.sp) with "Transient op failed, timestep too small". ngspice had warned of a singular matrix at xreplica_lower.gate_up2 in every operating point of that seed, and the sixth one failed after dynamic and true gmin stepping. The node is the gate of a pull-up leg in the lower replica, whose pull-up bank is off in cal_slice. An on PMOS holds it at VDD, and nothing else conducts there once the leg's code gate is off, so the only path is one device whose conductance, with that seed's draw, fell far enough to leave the matrix singular within the solver's pivot tolerance. Seeds 1 to 6 and 8 to 32 solved.

The DC deck now sets rshunt to 1 Gohm, as the decks that hold the kit's cells do. The same seed then solved every operating point with no warning, and its leg currents moved by under 0.03 %. The replica itself is unchanged, because in cal_slice the same gate is held the same way and the transient decks there do not stop.
