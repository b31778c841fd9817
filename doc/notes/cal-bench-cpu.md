# Calibration bench over its CPU budget

Bench cal has a budget of 2 CPU minutes a corner in the sign-off run, and at tt a run of its own took 476 CPU s. Nearly all of it was transient analysis of the closed loop and of the residual deck, and ngspice's statistics for the first 30 ns of the loop showed 85 % of the analysis time in loading the matrix. Every one of the deck's 685 BSIM-CMG devices is evaluated at every iteration, at 2.35 iterations a time point and about 213 time points a nanosecond at the 5 ps maximum step. The loop also ran to its full 130 cycles, though the engine is done after 96 to 108, and the residual deck ran its whole ramp after the comparator had flipped.

Two cuts were measured, each by a whole run of `python3 bench/cal.py --corner tt` (schematic, wires 1) on a machine shared with other work at a load of 3 to 6. Two runs of one deck differed by 5 %, and a change's saving below about 10 % is not resolved.

| run | bench CPU (s) | codes (null, pull-up, pull-down) |
|---|---|---|
| before | 476 | 40, 31, 31 |
| transients end on their events | 397 | 40, 31, 31 |
| and a segmented cal_dac | 342 and 360 | 41, 31, 31 |

The loop now stops when the engine's done output crosses VDDQ/2, 101 ns into the run at tt and ss and 113 ns at ff, against its time-out at 134 ns, and the residual deck stops when q falls. That cut is kept.

The segmented cal_dac was not kept. It picked one of eight coarse segments of the string with two three-level trees and tapped a fine string across the segment with a third, 42 transmission gates and 108 devices where the binary tree has 126 and 276, within 0.08 of a step of the ideal level at every code and corner. The loop deck fell from 685 to 517 devices, and its first 30 ns took the same 15,026 iterations in 73 CPU s against 89. At tt and ff it gave the same codes and impedances. At ss the pad voltages of pull-up codes 40 and 41 straddle VDDQ/2 within 0.03 mV of their midpoint, and the segmented DAC's few tens of microvolts of error moved that tie from 40 to 41. The pull-down search followed, to 40 (58.90 ohm) from 39 (60.41 ohm), and the short profile to 115.72 ohm from 117.81. Every figure stayed inside its limit, but the read termination and the short profile moved away from their targets, so the binary tree stays until a DAC change can be judged with the mismatch run, where such ties are drawn at random.

Two further cuts were tried and not kept. With the bench's code, select and clock drivers netlisted by hand, without the kit cells' extraction networks, tt took 303 CPU s but ss took 330 against 322 with the kit cells, so the saving is within the spread of the runs. A longer maximum step changed or lost the loop. At 10 ps the loop at tt closed with pull-up and pull-down codes 32 and 32 instead of 31 and 31, and the residual deck stopped on a time step too small at clock_input at 15.6 ns. At 20 ps the loop stopped on a time step too small at 26 ps with the kit cells and at 61.6 ns without them, 100 ps after a comparator clock edge. At 50 ps it stopped at 0.3 ns. The loop therefore stays at 5 ps.

The bench still takes about 400 CPU s at tt, well above its budget. Of the 685 devices in the loop deck, 288 are the three tx_pod replicas of cal_slice, and of these about 114 sit in banks that their replica never turns on and 72 in pre-drivers that hold static levels in a replica. A replica of the legs alone is the next cut to weigh.

That cut is now made. Each replica is a tx_replica, tx_pod's twelve legs with one static code gate each, and the loop deck fell from 685 to 565 devices. Bench cal at ss and at tt, each run side by side with the bench before the cut, printed the same codes, impedances and residuals, and took 466 against 548 CPU s at ss and 508 against 609 at tt. The bench is still about four times its budget on this machine.
