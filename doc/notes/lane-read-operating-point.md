# Lane read deck without an operating point

The read deck was first started from its operating point, so that vref_dac's 650 fF decoupling (time constant 2.7 ns at tt) would not need to settle from zero. At tt and ff it converged, but two small changes to strobe_read's read gate (its stacked NMOS widened from 2 to 4 fins, and later an inverter after the gate) each made the operating point fail at tt with "Transient op failed, timestep too small" and VREF solved at -2e8 V or NaN. Gmin and source stepping did not rescue it. The deck's kit flip-flops, StrongARM latches and divider leave it near singular at time zero, so an operating point that converges is not one that will keep converging.

The read deck now starts from zero with the supplies ramping, as the write decks do, and its first burst starts 10 ns into the run. A uic run at tt put VREF 3.0 mV under its final value at 10 ns and 0.05 mV at 15 ns, against an LSB of 7 mV. No .ic is set on VREF. The extra 7.4 ns of simulated time costs about a third more CPU on the read deck.
