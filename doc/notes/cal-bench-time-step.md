# Calibration bench time step

The closed loop of bench cal first ran at the usual 1 ps maximum step and reached only 13 ns of its 135 ns in five CPU minutes, because each of its 600 BSIM-CMG devices is evaluated at every step. The loop was moved to a 10 ps maximum step, which closes at tt in about six CPU minutes. The residual deck, the slice held in its pull-up phase with the ZQ pin ramped by a source, then stopped at tt with a time step too small on the clock input at 10 ps, and it converges at 5 ps, so it runs there. After the comparator's trim varactors were tied to fixed levels, the loop at ff stopped the same way at 9 ns with singular-matrix warnings on a varactor's internal drain, and the ff run of bench cal was made at 5 ps (`--max-step 5e-12`).

The loop deck later stopped on "timestep too small" at 14 to 32 ns at tt, once the kit cells for benches set rshunt for the flip-flops' sake. The same deck without rshunt ran to its end at the 10 ps step in 6.5 CPU minutes with the codes found before (null 39, pull-up 31, pull-down 31). The loop holds no kit flip-flop, so it takes the kit cells with only the 1 milliohm floor and no rshunt.
