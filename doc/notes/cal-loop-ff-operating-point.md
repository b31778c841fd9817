# Calibration loop at ff

In the sign-off run of this landing, the calibration loop (bench cal, and the first step of bench lane) stopped at ff before its first time point. Gmin and source stepping failed, and ngspice reported singular nodes inside the trim varactors of cal_comp (drain and source tied, at 0 C with almost no leakage to define them). The same loop with `.options rshunt=1e9` reaches its operating point, but then stops on "timestep too small" at tt at the 10 ps step, so the loop runs without rshunt and tt and ss close.

The fix is not made yet. The next attempt is to start the loop from an all-zero state with ramped supplies, as the lane decks do, which needs no operating point, or to give each varactor's tied terminals a defined path. Until then bench cal and bench lane give no figure at ff, and their rows stand in signoff/pending.
