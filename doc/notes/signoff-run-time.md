# Sign-off run over the plan's CPU table

The plan's CPU table allows today's benches 100 CPU minutes of the whole sign-off run, and 146 with the mismatch run and the flow. The sign-off runs of clean clones at bff1408 and 6b4e779 took 286 and 277 CPU minutes with their tests, on a machine on which bench dcdl takes 2.2 times the CPU that it took on the machine where the table was set. The same run would take about 126 CPU minutes there, so the table is missed on either machine. Every bench run ended within a third of its time-out.

The sign-off run of a clean clone at 175e029, with the third attempt's cuts, took 316 CPU minutes and 68.4 minutes on 8 cores, on a machine about 1.2 times slower than that of the run at 6b4e779, judged by the lane and bench dcdl, which did not change between the two. Scaled by that factor it is about 266 CPU minutes against 277. Its lane at tt took 30.6 minutes of wall time, more than a third of the lane's time-out of 90 minutes, which is now 100.

## Attempts

Each attempt was measured by the runs named in its row, and the notes named there give the measurements.

| attempt | changes | result | kept |
|---|---|---|---|
| 1 | the real-number model's events and line sums computed once, block decks that stop where their measurements end, vref_dac's precharge, the read deck without its idle transmit path, the short write deck only where its rows are judged, bench dcdl's clock pauses and Newton tolerances, the dcdl fault on the fine codes alone, bench divider's clock-pin replicas | about 404 to 286 CPU minutes, sign-off run at bff1408 | yes |
| 2 | a segmented cal_dac, five changes to the lane's write deck, a time step set by truncation error in bench dcdl | each moved a figure or saved nothing (notes on the calibration bench's CPU, the lane's run time and bench dcdl's run time) | no |
| 3 | the driver fault aimed at a row of one bench model run at tt, cal_slice's replicas reduced to the driver's legs | the fault's bench model runs from three to one (463 CPU s at tt in a check run, against 17.1 CPU minutes for three in the run at 6b4e779); bench cal from 548 to 466 CPU s at ss and from 609 to 508 at tt, with the same figures (note on the calibration bench's CPU) | yes |

## What stands in the way

Device evaluation is 85 to 89 % of a deck's CPU, since ngspice evaluates every BSIM-CMG device at every Newton iteration, idle ones too. The decks' time steps are set by accuracy: a 2 ps step in the delay line, where 3 ps moves the codes at coarse 31 by 5.6 ps, and a 5 ps step in the lane, where 10 ps moves the strobe by 7 to 8 ps. The delay line's 808 devices sit in bench dcdl, in each lane deck and in three of bench model's block decks, and each code of bench dcdl needs two periods of the whole line. Bench model's block decks run in each of the six lane runs as well as in bench model's own three, because benches share no results, so they cost 60 to 70 CPU minutes of the run.

The lane needs 2.8 times less CPU and bench dcdl 6 times less to meet their lines on the machine of the run at 6b4e779. Neither follows from a cut of a deck's time or stimulus. The cuts that remain are in the design: a delay line with fewer devices (its decoder and element controls are 368 of the 808), and fewer idle devices in the decks that hold whole slices.
