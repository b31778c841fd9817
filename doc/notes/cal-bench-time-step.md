# Calibration bench time step

The closed loop of bench cal first ran at the usual 1 ps maximum step and reached only 13 ns of its 135 ns in five CPU minutes, because each of its 600 BSIM-CMG devices is evaluated at every step. The loop was moved to a 10 ps maximum step, which closes at tt in about six CPU minutes. The residual deck, the slice held in its pull-up phase with the ZQ pin ramped by a source, then stopped at tt with a time step too small on the clock input at 10 ps, and it converges at 5 ps, so it runs there. After the comparator's trim varactors were tied to fixed levels, the loop at ff stopped the same way at 9 ns with singular-matrix warnings on a varactor's internal drain, and the ff run of bench cal was made at 5 ps (`--max-step 5e-12`).
