# Delay line (dcdl)

dcdl delays a 4 GHz strobe by a 9-bit code. One instance delays the transmit strobe after its tx_mux4, and another delays the received strobe ahead of rx_div. A loopback select at the input picks the strobe, 32 NAND2 elements set the coarse delay, and a buffer with a 4-bit binary switched load sets the fine delay. The line is non-inverting and every code is static during a burst.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 0.7 V core supply and ground |
| in | in | received strobe (or transmit strobe in the transmit instance) |
| alt | in | transmit strobe for loopback |
| sel | in | loopback select, high passes alt, low passes in |
| c0 to c4 | in | coarse code, c4 the most significant bit |
| f0 to f3 | in | fine code, f3 the most significant bit |
| out | out | delayed strobe, same polarity as the selected input |

## Structure

The select is one lvt and-or-invert gate, which passes in while sel is low and alt while sel is high, inverted, to the first element. Its devices have 5 n fins and 6 p fins, two in series on each side, which sets its rise equal to its fall. Each coarse element holds three NAND2 gates: a forward gate that passes the edge on to the next element, a turn gate that sends it back, and a return gate on the path back to the output. Coarse code c passes the edge through the forward gates of elements 0 to c-1, turns it in element c and returns it through the return gates of elements c to 0. Each code step therefore adds one forward and one return gate, and the two gates switch in the same direction, so steps alternate between two falling and two rising gate transitions. The NAND2 gates are lvt with 4 n fins in the stack and 5 p fins, which makes the two kinds of step equal within 2 % at tt.

Each element has two controls, pass (forward gate enabled) and turn (turn gate enabled). A decoder inside the block forms them from c0 to c4 with a two-level predecode, and element 31 is tied to turn. Every control gate has a footer resistor (60 kohm) and a 0.5 fF capacitor, so its output rises fast and falls slowly. An element therefore passes through the state with both controls high whenever it changes, and never through the state with both low. With both high, an element's return output is the OR of the short and the long path, so by this reasoning an edge that passes during a change is stretched rather than split. The held-input runs under Integration show one change for which the reasoning fails.

The return output of element 0 drives a step gate, an lvt NAND2 of 10 n fins in the stack and 12 p fins, which drives the buffer. The step keeps the buffer's input off the return gate, whose stacked fall would otherwise lag its rise by half again. The buffer is a stacked rvt NAND2 with 38 n fins at the output, 26 n fins at the rail and 23 p fins, and its output is the fine node. Fine bit k connects 2^k units to the fine node through a slvt transmission gate of two fins a unit, whose two gates an inverter pair of 2^k fins drives. A unit is the gate input of an lvt inverter of 6 n and 7 p fins and one wire load, so the wire is a similar share of a unit as of a coarse node and the ratio of coarse to fine step holds when the wire load doubles. The switches' resistance shields the units, and its drift over the corners is the main drift of the ratio, so the switches are slvt. The rvt buffer slows at the slow corner slightly more than the lvt elements do, which cancels part of the rest, and its unequal stack trims the fine step to a sixteenth of a coarse step. A p keeper of one fin a unit parks each disconnected unit at VDD, so no unit input sits near mid-rail and the line draws no crowbar current at any fine code. VDD is the fine node's level while the input rests low, so a fine code set then switches units in without disturbing the fine node. An lvt inverter of 4 n and 4 p fins drives the output.

```
        sel                        c4..c0 -> predecode -> pass0..30, turn0..30 (slow fall)
         |
 in  --[AOI]-- forward0 --[F0]-- forward1 --[F1]-- ... --[F30]-- forward31 --[F31]-- (tied off)
 alt --/          |                 |                               |
                [T0]              [T1]                           [T31]
                  |                 |                               |
 out --<INV]--fine--<NAND]--step--<NAND]-- back0 ---[R0]--- back1 ---[R1]--- ... ---[R30]--- back31 ---[R31]--- VDD
               |
               +--TG(f0)--1 unit   +--TG(f1)--2 units   +--TG(f2)--4 units   +--TG(f3)--8 units
                  each unit parked at VDD by a p keeper while its gate is off
```

## Codes

| code | path |
|---|---|
| coarse c | forward gates of elements 0 to c-1, turn gate of element c, return gates of elements c to 0 |
| element i < c | pass high, turn low |
| element i >= c | pass low, turn high (element 31 always) |
| fine f | f units switched onto the fine node, binary weighted by f3 to f0 |

The delay rises with the code word 16 c + f, which the registers hold as tx_delay and rx_delay.

## Bench

Bench dcdl is the plain deck bench/dcdl.sp. It includes corner.spice (the corner's header and leaf cells), cells.spice (the kit inverters) and stimulus.spice (the clock, the code pins and the stop time), which bench/dcdl.py writes into the run folder, so `ngspice -b` of the deck in that folder repeats the run. A 4 GHz clock of tanh edges drives the line through a kit INVx2_ASAP7_75t_R, and the output carries 1 fF and a kit INVx2_ASAP7_75t_R. The code pins are sums of tanh edges, so no source sets a breakpoint, and the maximum time step is 2 ps. A time point has converged once its node voltages move by less than 0.1 mV and 0.3 % and its currents by less than 1 nA.

The script first runs a probe deck over codes 0 and 4, which gives the insertion delay and the coarse step. The sweep deck then steps one line through every coarse code at fine codes 0 and 15 and every fine code at coarse codes 0 and 31, 92 codes in the order of the line. Each code is held for one clock period that is not measured and then for the measured period. A coarse change is made once the last measured falling edge has passed the forward gate of its turning element and at least 650 ps before the first measured edge reaches that element, because the turn controls fall slowly by design. Before a coarse code the clock pauses with the line input low, from the low point after the last measured period, for whatever part of the 650 ps the unmeasured period does not cover (295 ps for a step up by one code). Every code therefore holds one unmeasured period. A fine change is made while the fine node rests high between the last measured edge and the first edge of the code. Each measured edge is paired with the one output edge of its direction within a quarter period of the delay that the probe predicts, and a missing, extra or inverted edge there stops the bench.

Before the clock starts, the line rests with its input low at fine code 15 and then at fine code 0, and the bench reports the mean supply current of each and the highest output level across the change between them. The delay is taken between the rising edges of the line input and output at VDD/2. The duty error is the fall delay less the rise delay, which is the output's duty error for an input of exact half duty. The bench's own input is off by the figure input_duty_error_ps, which the duty error leaves out.

`delay.measure_codes(corner, folder, codes)` runs the probe and one deck over a short list of codes, and returns the rise delay, fall delay and duty error of each. Seven codes cost 30 to 45 CPU seconds with the bench as it was before the run-time cut below, and the present bench has not been run on them.

## Results

All figures are from the schematic, each from one run of `python3 bench/dcdl.py --corner CORNER --wires WIRES --folder build/work/dcdl/full_CORNER_WIRES`. The rows at tt with single wires and at ss with wires doubled are from the present bench. The other rows are from the bench before its run-time cut, which gave the same figures at those two corners within the tolerances under Run time. The ratio is the coarse step over the mean fine step of the same coarse code. The duty error is the signed value of largest size over the 92 codes. The supply currents are taken with the input held low, and the held output peak is the highest output level while the fine code changes from 15 to 0 with the input held.

| corner | wires | range (ps) | largest fine step (ps) | largest step (ps) | reversals | coarse step (ps) | fine steps a coarse step | delay at code 0 (ps) | duty error (ps) | supply at fine 0 and 15 (uA) | held output peak (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 468.1 | 0.97 | 1.08 | 0 | 14.59 to 14.72 | 16.02 to 16.19 | 52.5 | 1.51 | 1.2 and 3.7 | 0.6 | 773 |
| tt | 2 | 511.4 | 1.09 | 1.09 | 0 | 15.93 to 16.08 | 15.71 to 15.85 | 55.8 | 1.49 | 1.7 and 5.3 | 0.6 | 360 |
| ss | 1 | 632.7 | 1.27 | 1.87 | 0 | 19.69 to 19.97 | 16.31 to 16.55 | 71.5 | 1.91 | 3.0 and 6.7 | 0.5 | 263 |
| ss | 2 | 703.3 | 1.46 | 1.62 | 0 | 21.90 to 22.16 | 15.98 to 16.18 | 76.9 | 1.93 | 3.8 and 9.8 | 0.4 | 746 |
| ff | 1 | 368.8 | 0.80 | 0.81 | 0 | 11.41 to 11.69 | 15.78 to 16.12 | 41.0 | 1.45 | 1.0 and 3.0 | 0.8 | 334 |
| ff | 2 | 395.5 | 0.87 | 0.87 | 0 | 12.31 to 12.46 | 15.58 to 15.73 | 43.0 | 1.46 | 1.3 and 4.2 | 0.7 | 377 |

The crossed corners were run once each with single wires. The passive spreads move only the decoder's footers and capacitors, since the wire load keeps its corner's value, so those two rows match their plain corners' delays.

| corner | range (ps) | largest fine step (ps) | largest step (ps) | reversals | coarse step (ps) | fine steps a coarse step | delay at code 0 (ps) | duty error (ps) | supply at fine 0 and 15 (uA) | held output peak (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 588.4 | 1.22 | 1.22 | 0 | 18.36 to 18.47 | 15.80 to 15.88 | 66.3 | 1.56 | 1.2 and 3.9 | 0.5 | 413 |
| ff_hot_low | 444.4 | 0.95 | 0.95 | 0 | 13.79 to 14.00 | 15.54 to 15.75 | 49.7 | 1.48 | 4.0 and 6.7 | 0.8 | 396 |
| ss_passives_low | 632.7 | 1.27 | 1.87 | 0 | 19.69 to 19.97 | 16.31 to 16.55 | 71.5 | 1.91 | 2.9 and 5.8 | 0.5 | 383 |
| ff_passives_high | 368.8 | 0.80 | 0.81 | 0 | 11.41 to 11.69 | 15.78 to 16.12 | 41.0 | 1.45 | 1.1 and 4.2 | 0.8 | 420 |

The tables are at bench dcdl's load, 1 fF and a kit INVx2 on the line's output. At that load every corner meets the specification's range, fine step and reversal rows, the stretch row on the largest step, and the plan's ratio window and duty budget. The per-code delays of each run are in codes.csv in its sweep folder.

In strobe_write the line drives the split, and with that load the step across a coarse boundary is over 3 ps at ss, so the stretch row on the largest step fails there. Bench strobe at ss, run once at commit 7dbac78 with tx_delay codes 127, 128, 255 and 256 (`python3 bench/strobe.py --corner ss --codes 127,128,255,256`), gives a step in the rise delay from the mux output to the line's output of 3.47 ps from code 127 to 128 and from 255 to 256 alike, against 1.87 ps at most in the table above. These are the means over the last 16 rising edges of each run, read from the waves that the bench writes, and the bench does not print them. No bench sweeps every code at the slice's load (signoff/pending row dcdl_slice_load).

The CPU figures were taken while other simulations shared the machine's eight cores, on two machines. The rows at tt with single wires and at ss with wires doubled come from a slower machine than the rest, where the bench before its cut took 815 and 729 CPU s at those two corners.

### Run time

Each code costs two clock periods of the whole line at a 2 ps step, and ngspice evaluates every device of the line at every iteration, so the sweep's cost follows its simulated time. Two cuts were made. The clock pauses before each coarse code instead of holding two more periods, which shortens the sweep at tt from 63.0 to 56.6 ns, and the looser Newton tolerances cut the iterations a time point from 3.73 to 3.08. The sweep deck at tt with single wires, before and after the cut, run at the same time on the shared machine, gave these figures.

| sweep deck | time points | iterations | CPU (s) |
|---|---|---|---|
| before the cut | 31,494 | 117,474 | 1065 |
| after the cut | 28,326 | 87,224 | 759 |

Against the bench before the cut, at tt with single wires and at ss with wires doubled, each code's rise and fall delay moved by 0.09 ps or less, each fine step by 0.011 ps or less and each step between measured codes by 0.08 ps or less. The range moved by 0.014 ps, the largest fine step by 0.002 ps, the largest step by 0.009 ps, the duty error by 0.029 ps and the ratio by 0.016, and the reversals stayed at 0.

The maximum step cannot grow without moving the figures. Against a 1 ps step, the 2 ps step already makes the codes at coarse 31 up to 2.1 ps slow at tt, and a 3 ps step up to 5.6 ps. A step set by truncation error gave no saving, as the note on the bench's run time explains. The bench therefore remains well over its budget of two CPU minutes a run in the whole sign-off run.

## Integration

Decks that hold dcdl must start with uic and ramp the supply from zero, because the operating point of the block does not converge in ngspice. The power-up state of the line can then reach the output as a pulse up to one line delay after the ramp, so a bench must ignore output edges until then. Codes should change while the input rests low. With the input held low, nine coarse changes left the output at 0.0 mV at tt and at ss with wires doubled. With the input held high, the change from coarse code 7 to 31 gave a full output pulse at both corners, and fine changes moved the output by 7.4 mV at most. The read gate's restoring inverter holds the receive line's input low while the gate is closed, when rx_div is in reset, so receive codes change with the input at rest low. A fine change settles within a strobe period, but a coarse change needs about 650 ps at ss with wires doubled, because the turn controls fall slowly by design. The select and the line add their delay only for the selected input, and an unselected input may toggle.

The delay at code 0 is the insertion delay of the select, the turn of element 0, the step gate and the fine stage with no unit switched in. The output driver is an lvt inverter of 4 n and 4 p fins, sized for 1 fF of wire and one kit inverter.

## Fault

The swapped fine-weight fault crosses the switches and keepers of bits f1 and f2. Applied to a copy of the tree, it makes bench dcdl at tt with single wires report 4 reversals, the fine steps from code 3 to 4 and from 11 to 12 at coarse codes 0 and 31, each of -2.81 ps. The run is `python3 bench/dcdl.py --corner tt --folder build/work/dcdl/fault_tt` in the patched copy. The present bench, run the same way in a patched copy, reports 4 reversals at the same four steps, of -2.62, -2.78, -2.59 and -2.82 ps.

## Not run

No run has checked that an edge passing during a coarse change is stretched rather than split, since the bench discards the edges that meet a change. Code changes with the input held were run only at tt and at ss with wires doubled. The crossed corners have not been run with wires doubled, no mismatch run covers the line, and the lane has not yet been run with this design. The present bench has been run only at tt with single wires and at ss with wires doubled, and the other rows of the results are from the bench before its run-time cut.
