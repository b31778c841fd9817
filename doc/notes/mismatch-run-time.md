# Mismatch run time

The plan's CPU table gives bench mismatch 8 CPU minutes a corner, 15 CPU s a seed. The first whole run at tt, 32 seeds on 6 workers, took 2966 CPU s, 91 s a seed, and the runs at commit 07081f8 took 96 s a seed at each corner with 24 workers on 8 cores. A seed's decks share it as follows, from the run folders' times: the trim sweep 35 %, the slicer residual ramp 25 %, the comparator search before cancellation 19 % and after it 16 %, and the DC, chain and driver decks 5 % together.

Each transient deck costs about 1.5 CPU s a simulated nanosecond: the slice's 519 devices in the comparator deck, and the chain's 317 with four clocked slicers and kit cells in the slicer deck, are all evaluated at every step. What was measured before the decks were chosen:

- cal_slice held in its pull-up phase and ramped as bench cal's residual deck ramps it took 30.6 CPU s to its flip at 19.6 ns at tt. The halving search reaches a threshold anywhere within 64 mV to 0.25 mV in 10.6 ns before cancellation and 7.6 ns after, where a ramp at the same resolution would need tens of nanoseconds.
- klu and reltol of 1e-3 on that deck saved 4 %. A 10 ps maximum step saved 16 % of a slicer sweep at tt, and 20 ps stopped on a time step too small, so the decks keep 5 ps.
- A trim sweep gives the engine each slicer's decision at every code in 32 evaluations, 16 ns for all four slicers. A ramp of test current at code 16 resolving the offset before trim to 1 mV over its range would take about 45 ns.
- The settling before a sweep or ramp was cut from 2 ns to 1 ns, where rx_gain's outputs had settled by 0.35 ns at tt, and the comparator's from 3 to 2 periods.

A cheaper pre-measurement is possible for the comparator and the slicers (each offset as a sum of each device's draw times its sensitivity, found once a corner), but the run at the found codes, which the row needs on transistors, would still cost about 40 CPU s a seed. The bench therefore stays near 50 CPU minutes a corner, and signoff/pending row signoff_cpu carries it.
