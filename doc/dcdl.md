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

The select is three NAND2 gates, and the last of them drives the first element as every element drives the next. Each coarse element holds three NAND2 gates: a forward gate that passes the edge on to the next element, a turn gate that sends it back, and a return gate on the path back to the output. Coarse code c passes the edge through the forward gates of elements 0 to c-1, turns it in element c and returns it through the return gates of elements c to 0. Each code step therefore adds one forward and one return gate, and the two gates switch in the same direction, so steps alternate between two falling and two rising gate transitions. The NAND2 gates are lvt with 4 n fins in the stack and 5 p fins, which makes the two kinds of step equal within 2 % at tt.

Each element has two controls, pass (forward gate enabled) and turn (turn gate enabled). A decoder inside the block forms them from c0 to c4 with a two-level predecode, and element 31 is tied to turn. Every control gate has a footer resistor (60 kohm) and a 0.5 fF capacitor, so its output rises fast and falls slowly. An element therefore passes through the state with both controls high whenever it changes, and never through the state with both low. With both high, an element whose forward input sits high holds its return output high whatever the rest of the line does, so by this reasoning a code change does not disturb a held input at either level, between any two codes and through the intermediate codes of skewed code bits. That has not yet been simulated.

The return output drives a buffer, a stacked rvt NAND2 of 32 n fins and 23 p fins with its second input tied high, whose output is the fine node. Fine bit k connects 2^k units to the fine node through a transmission gate of two fins a unit, whose two gates an inverter pair of 2^k fins drives. A unit is the gate input of an lvt inverter of 8 n and 9 p fins and one wire load, which gives it the same share of wire as a coarse node, so the ratio of coarse to fine step holds when the wire load doubles. The rvt buffer slows at the slow corner slightly more than the lvt elements do, which cancels the drift that the switches bring. A 2 Mohm resistor for each unit keeps a disconnected unit at the fine node's level, so that switching a unit in while the input is held does not disturb the fine node. A unit reaches that level within about 10 ns of the last edge, so a fine code should change no sooner after a burst. An lvt inverter of 4 n and 4 p fins drives the output.

```
        sel                        c4..c0 -> predecode -> pass0..30, turn0..30 (slow fall)
         |
 in  --[NAND]--+
 alt --[NAND]--+--[NAND]-- forward0 --[F0]-- forward1 --[F1]-- ... --[F30]-- forward31 --[F31]-- (tied off)
                              |                 |                               |
                            [T0]              [T1]                           [T31]
                              |                 |                               |
 out --<INV]--fine--<NAND]-- back0 ---[R0]--- back1 ---[R1]--- ... ---[R30]--- back31 ---[R31]--- VDD
               |
               +--TG(f0)--1 unit   +--TG(f1)--2 units   +--TG(f2)--4 units   +--TG(f3)--8 units
```

## Codes

| code | path |
|---|---|
| coarse c | forward gates of elements 0 to c-1, turn gate of element c, return gates of elements c to 0 |
| element i < c | pass high, turn low |
| element i >= c | pass low, turn high (element 31 always) |
| fine f | f units switched onto the fine node, binary weighted by f3 to f0 |

The delay rises with the code word 16 c + f, which the registers hold as tx_delay and rx_delay.

## Results

Bench dcdl measures every coarse code at fine codes 0 and 15 and every fine code at coarse codes 0 and 31, on the schematic, with a 4 GHz clock driven through a kit INVx2_ASAP7_75t_R into each instance and each output loaded with 1 fF and a kit INVx2_ASAP7_75t_R. The delay is taken between the rising edges of the line input and output at VDD/2. Fine codes are switched between clock edges, 85 ps ahead of the edge they are for, so one instance measures both fine codes of a coarse code and one instance sweeps the fine codes at each end of the line. The tt and ff rows were run with the committed bench, which has 250 ps between the supply ramp and the first clock edge. The ss row with wires doubled was run with a variant of the bench that waits 400 ps, because with 250 ps that run stops in the bench's own edge-order check, and the variant is not committed.

| corner | wires | range (ps) | largest fine step (ps) | largest step (ps) | reversals | coarse step (ps) | fine steps a coarse step | delay at code 0 (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 466.2 | 0.99 | 1.22 | 0 | 14.47 to 14.74 | 15.83 to 16.35 | 52.1 | 1694 |
| tt | 2 | not run | | | | | | | |
| ss | 1 | 630.9 | 1.83 | not recorded | 0 | not recorded | not recorded | not recorded | not recorded |
| ss | 2 | 701.1 | 2.42 | 5.26 | 0 | 21.58 to 22.35 | 16.48 to 19.69 | 77.8 | 2203 |
| ff | 1 | 366.5 | 0.81 | 0.81 | 0 | 11.35 to 11.53 | 15.27 to 15.61 | 40.5 | 1555 |
| ff | 2 | 393.3 | 0.87 | 0.87 | 0 | 12.15 to 12.42 | 15.22 to 15.57 | 42.8 | 1657 |

The ratio of coarse to fine step falls from 15.8 to 16.4 at tt to 15.2 to 15.6 at ff, under the plan's lower bound of 15.3, so the step across a coarse boundary at ff is about a quarter of a fine step. No step falls at any corner that was run.

At ss a fine code switched in 85 ps ahead of an edge is not yet fully effective, because the switches conduct poorly near mid-rail at the slow corner and a disconnected unit sits near mid-rail while the clock runs. The ss row therefore reads the fine range of a coarse code about 16 % short (16.9 ps against 20.1 ps from the step-by-step sweep), which inflates the step across a coarse boundary and the ratio, and it shows a step of 0.46 ps into fine code 8 followed by one of 2.42 ps. Its largest step of 5.26 ps is such a boundary step. A code that is set while the input is held does not see this, since the keepers then hold every unit at the level of the fine node. Holding each fine code over two edges and measuring the second would remove it from the bench, and that has not been run.

## Integration

Decks that hold dcdl must start with uic and ramp the supply from zero, because the operating point of the block does not converge in ngspice. The power-up state of the line can then reach the output as a pulse up to one line delay after the ramp, so a bench must ignore output edges until then or look for each edge near its expected arrival, as bench dcdl does. The select and the line add their delay only for the selected input, and an unselected input may toggle.

The delay at code 0 is the insertion delay of the select, the turn of element 0 and the fine stage with no unit switched in. The output driver is an lvt inverter of 4 n and 4 p fins, sized for 1 fF of wire and one kit inverter. With the swapped fine-weight fault applied, bench dcdl at tt with single wires reports 4 reversals, the fine steps from code 3 to 4 (-2.6 ps) and from 11 to 12 (-2.8 ps) at coarse codes 0 and 31.

One bench dcdl run costs about 28 CPU minutes at tt (15 minutes on two processes), because each instance holds 804 BSIM-CMG devices and every code needs its own transient of one line delay. No simulation of a code change with the input held (the glitch-free claim above) has been run.
