# Slicers

rx_slicer samples the received data. Each DQ lane has four, one on each receive phase rph0 to rph3, and all four take rx_gain's outputs. It is a StrongARM latch with a set-reset latch behind it, an input short switch for the offset null and a 5-bit trim DAC. cal_comp is the same latch with its trim tied to the middle code and no short switch, clocked at 1 GHz by the calibration engine.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.665 to 0.735 V |
| inp, inn | input | differential data from rx_gain, common mode 0.3 to 0.5 V |
| clk | input | 2 GHz receive phase, high for 250 ps, rising edge starts an evaluation |
| short | input | static, high connects inp to inn inside the slicer for the offset null |
| t0 to t4 | input | static trim code, offset binary with t4 the most significant bit |
| q, qb | output | decision, full CMOS, held from one evaluation to the next |

cal_comp has the ports VDD, VSS, inp, inn, clk and q with the same meaning. Its inp is the replica node or the VDDQ/2 reference and its inn the calibration DAC output, both near 0.35 V. Its clock is 1 GHz with 500 ps high.

## Operation

While clk is low the latch nodes and integration nodes are precharged to VDD and the set-reset latch holds the last decision. On the rising edge the input pair discharges the integration nodes at rates set by the input differential, the cross-coupled pair regenerates, and one latch node falls. q rises when inp exceeds inn by more than the threshold, and qb rises otherwise. The outputs change once an evaluation, within the decision time below, and hold until the next evaluation has decided, which is one 2 GHz cycle for rx_slicer and one 1 GHz cycle for cal_comp.

The short switch is a transmission gate between inp and inn. The four slicers of a lane share rx_gain's outputs, so a short on any one of them shorts rx_gain's outputs for all four, and with the four asserted together the switches act in parallel. The switch ties the two inputs through its own resistance, so the differential that rx_gain's own offset leaves across it is that offset scaled by the switch resistance over the sum of the switch resistance and rx_gain's two output resistances. While short is high rx_preamp's tail is off, so the pad drives nothing across the switches, and rx_gain stays at its operating point, so the null is taken at the common mode where the slicers decide in a read.

## Trim

The code is read as an unsigned number, code = 16·t4 + 8·t3 + 4·t2 + 2·t1 + t0. Code 16 applies no trim. Each code above 16 raises the threshold by one step and each code below lowers it by one step, from 16 steps down at code 0 to 15 steps up at code 31.

| code | t4 t3 t2 t1 t0 | steps | threshold at tt, 0.4 V |
|---|---|---|---|
| 0 | 0 0 0 0 0 | −16 | −46.1 mV |
| 1 | 0 0 0 0 1 | −15 | −43.0 mV |
| 15 | 0 1 1 1 1 | −1 | −2.8 mV |
| 16 | 1 0 0 0 0 | 0 | 0.0 mV |
| 17 | 1 0 0 0 1 | +1 | +2.9 mV |
| 31 | 1 1 1 1 1 | +15 | +43.0 mV |

The threshold is the input differential inp − inn at which q changes. With short high the slicer sees no differential, so q high means the threshold lies below zero and the code must rise, and q low means it must fall. The threshold rises with the code at every step, so a successive approximation over the five bits converges.

The DAC is a set of binary-weighted lvt varactors on each integration node, 2 to 32 fins, with a fixed 2-fin varactor on side_n. A varactor is inverted, and adds its channel capacitance, while its plate (drain and source) is low. The varactors on side_p follow the code and those on side_n follow its complement, so the inverted fins on the two nodes always add to 64 and only their difference changes. Because the total load does not change with the code, the steps stay even over the whole range. Every plate is driven by its own inverter with one NMOS fin for four varactor fins, which keeps the plate still while the integration node falls. The fixed varactor and a spare that is never inverted balance the two nodes at code 16.

## Circuit

```
            VDD                                              VDD
  clk ─o Nreset_latch_p   Nlatch_p_p ─┐   ┌─ Nlatch_p_n   Nreset_latch_n o─ clk
             │                 │       ╲ ╱       │                │
          latch_p ─────────────┴────────╳────────┴────────── latch_n
             │                 │       ╱ ╲       │                │
             │            Nlatch_n_p ─┘   └─ Nlatch_n_n            │
             │                 │                 │                │
  clk ─o Nreset_side_p ──── side_p            side_n ──── Nreset_side_n o─ clk
      code varactors ─────────┤                 ├───────── complement varactors
                     inp ─ Ninput_p         Ninput_n ─ inn
                               └───── tail ─────┘
                                 clk ─ Ntail
                                        VSS

  latch_p ─ inverter ─ set ───┐                    inp ─┬─ Nshort_n (short)     ─┬─ inn
  latch_n ─ inverter ─ reset ─┴─ NOR latch ─ q, qb      └─ Nshort_p (short_bar) ─┘
```

| device | fins | type | note |
|---|---|---|---|
| Ninput_p, Ninput_n | 12 | nmos_slvt | input pair, slvt to work at 0.3 V common mode |
| Ntail | 7 | nmos_lvt | clocked tail |
| Nlatch_n_p, Nlatch_n_n | 4 | nmos_lvt | cross-coupled NMOS |
| Nlatch_p_p, Nlatch_p_n | 3 | pmos_lvt | cross-coupled PMOS |
| Nreset_latch_p, Nreset_latch_n | 2 | pmos_rvt | latch node precharge |
| Nreset_side_p, Nreset_side_n | 2 | pmos_rvt | integration node precharge |
| Nvaractor_p0 to p4, n0 to n4 | 2, 4, 8, 16, 32 | nmos_lvt | trim varactors |
| Nshort_n, Nshort_p | 4 | slvt | input short switch |

An inverter buffers each latch node before the NOR set-reset latch. Each buffer output starts every evaluation low, so the load on the latch nodes does not depend on the stored decision and the threshold has no memory of the last decision.

cal_comp ties t0 to t3 to VSS and t4 to VDD inside, so its integration nodes carry the same varactors and plate drivers as rx_slicer's at code 16, and the two offsets track. qb is internal.

## Loads

| pin | load |
|---|---|
| clk | 15 fins of gate (Ntail and four precharge devices), 0.78 fF of switched charge per rising edge at tt |
| inp, inn | 0.64 fF with clk low and 1.10 fF with clk high, small-signal at 4 GHz and tt |
| q, qb | designed for one kit INVx1 input and its wire each |
| t0 to t4, short | static inputs, one inverter each of 1 to 8 fins |

A divider phase that drives eight slicers therefore carries 120 fins, about 6.2 fF at tt, plus the routes.

## Bench

`python3 bench/slicer.py --corner X --folder F` runs three plain decks, one run at a time, each in its own subfolder of F beside the corner file (corner.sp), the kit cells (cells.sp) and, for the transients, the stimulus file (stimulus.sp) that the script writes. A designer can rerun any of them there with `ngspice -b /path/to/bench/DECK.sp`.

| deck | what it holds |
|---|---|
| bench/slicer.sp | one rx_slicer, inputs through 1.5 kohm, clock through kit INVx2 and INVx4, q and qb each into a kit INVx1 |
| bench/comparator.sp | one cal_comp, inputs through 5 kohm, the same clock, q into a kit INVx1 |
| bench/slicer_input.sp | one rx_slicer at 0.4 V common mode for its input capacitance (AC at 4 GHz, clock low and high) and its short switch resistance (DC) |

The transients start from zero (`uic`) with the supply and the static inputs ramped up in the first 50 ps, and the first clock rises at 200 ps. The clock is a tanh of a sine and each input a sum of tanh steps, so the sources set no breakpoints. Each input level changes 100 ps after a clock fall. Offsets and thresholds are found by four rising ramps of 11 input differentials, each a step either side of the last result, counting the low decisions, so they are resolved to about 0.1 mV. Trim figures are taken at 0.4 V common mode. The step is the least-squares slope over codes 0, 1, 15, 16, 17 and 31, and the range is measured from code 16. The step at 0.3 V and 0.5 V common mode is the difference between codes 1 and 31 over 30 steps. Decision time runs from clk to the rising output at 50 % of VDD, for an input alternating between +5 mV and -5 mV, worst of q and qb over four evaluations.

## Results

Figures come from the schematic with junction areas and one wire load a net, by the command above with `--corner tt`, `ss` and `ff`.

| figure | tt | ss | ff |
|---|---|---|---|
| slicer offset at code 16, 0.3 / 0.4 / 0.5 V common mode | 0.0 / 0.0 / 0.1 mV | 0.0 / 0.1 / 0.3 mV | 0.0 / 0.0 / 0.0 mV |
| trim step, 0.4 V | 2.88 mV | 2.66 mV | 3.38 mV |
| largest step between codes, 0.4 V | 3.07 mV | 2.82 mV | 3.58 mV |
| trim range up / down from code 16, 0.4 V | 43.1 / 46.1 mV | 39.8 / 42.8 mV | 50.7 / 54.3 mV |
| trim step at 0.3 / 0.5 V common mode | 2.12 / 3.63 mV | 2.06 / 3.27 mV | 2.50 / 4.25 mV |
| decision time, 5 mV, 0.3 / 0.4 / 0.5 V | 107 / 83 / 76 ps | 130 / 109 / 103 ps | 90 / 67 / 60 ps |
| short switch resistance at 0.3 / 0.5 V, one slicer | 1.32 / 1.77 kohm | 1.90 / 2.66 kohm | 0.98 / 1.20 kohm |
| input capacitance, clock low / high | 0.64 / 1.09 fF | 0.62 / 0.98 fF | 0.66 / 1.25 fF |
| clock switched capacitance | 0.78 fF | 0.70 fF | 0.92 fF |
| comparator offset, worst of 0.33 / 0.35 / 0.37 V | 0.0 mV | 0.1 mV | 0.0 mV |
| comparator decision time, 5 mV, 1 GHz | 91 ps | 113 ps | 76 ps |
| CPU of the bench run | 54 s | 70 s | 83 s |

The threshold rises at every code. The step follows the input pair's overdrive, so it grows with the common mode and with the fast corner. The slicers decide at rx_gain's output common mode, 0.41 to 0.46 V from ss to ff, where the step is a little larger than at 0.4 V.

The offsets above are systematic only, since the schematic is symmetric and carries no mismatch. The first-cut budget for the trim (a range of 40 mV or more each way and a step of 3 mV or less) is met at tt and 0.4 V on the fitted step. It is missed elsewhere, because the step follows the corner as well as the common mode. The largest single step is 3.07 mV at tt and 3.58 mV at ff, the range up at ss is 39.8 mV, and at 0.3 V common mode the range up is about 32 mV at tt. A step that suits every corner and common mode would need a spread of less than 12 %, against 26 % from ss to ff. The residual offset after a null is half a step, 2.0 mV or less in every case above, against the specification's limit of 8 mV.

## Null inside the receive chain

Bench receiver clocks four slicers on rx_gain's outputs with their short switches closed and the chain powered, as in a null, with the pad low and then high. Its figures are in the receiver's datasheet section. The residual across the shorted inputs is 0.23 mV or less at every corner run, crossed corners included, and rx_gain's output common mode in the null lies within 9 mV of its balanced operating point.

## Crossed corners

The same command with `--corner ss_cold`, `ff_hot_low`, `ss_passives_low` and `ff_passives_high` gave these figures, once each and outside sign-off. rx_slicer and cal_comp hold no on-die resistor or capacitor that scales with the corner, so ss_passives_low and ff_passives_high repeat ss and ff.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| slicer offset at code 16, 0.3 / 0.4 / 0.5 V common mode | 0.0 / 0.1 / 0.1 mV | 0.0 / 0.0 / 0.1 mV | 0.0 / 0.1 / 0.3 mV | 0.0 / 0.0 / 0.0 mV |
| trim step, 0.4 V | 2.31 mV | 3.60 mV | 2.66 mV | 3.38 mV |
| largest step between codes, 0.4 V | 2.43 mV | 3.97 mV | 2.82 mV | 3.58 mV |
| trim range up / down from code 16, 0.4 V | 34.4 / 37.1 mV | 53.9 / 57.7 mV | 39.8 / 42.8 mV | 50.7 / 54.3 mV |
| trim step at 0.3 / 0.5 V common mode | 1.65 / 2.96 mV | 2.83 / 4.42 mV | 2.06 / 3.27 mV | 2.50 / 4.25 mV |
| decision time, 5 mV, 0.3 / 0.4 / 0.5 V | 136 / 104 / 96 ps | 90 / 75 / 70 ps | 130 / 109 / 103 ps | 90 / 67 / 60 ps |
| short switch resistance at 0.3 / 0.5 V, one slicer | 1.76 / 2.46 kohm | 1.23 / 1.61 kohm | 1.90 / 2.66 kohm | 0.98 / 1.20 kohm |
| input capacitance, clock low / high | 0.62 / 1.00 fF | 0.67 / 1.21 fF | 0.62 / 0.98 fF | 0.66 / 1.25 fF |
| clock switched capacitance | 0.67 fF | 0.91 fF | 0.70 fF | 0.92 fF |
| comparator offset, worst of 0.33 / 0.35 / 0.37 V | 0.1 mV | 0.0 mV | 0.1 mV | 0.0 mV |
| comparator decision time, 5 mV, 1 GHz | 115 ps | 78 ps | 113 ps | 76 ps |
| CPU of the bench run | 59 s | 80 s | 79 s | 55 s |

## Offset and mismatch

Bench mismatch runs the four slicers of one DQ inside the powered chain over 32 seeds at tt, ss and ff, and its figures are in the mismatch run's datasheet section. With 20 mV of threshold sigma on one fin, the 12-fin input pair alone gives 8.2 mV of input-referred sigma and dominates. The 4-fin cross-coupled NMOS pair (14 mV sigma across the pair) comes next, divided by the gain of the input pair up to the moment it turns on, and the 3-fin PMOS pair (16 mV) follows, divided further. The precharge devices, buffers, plate drivers and varactors act after the decision or only through small changes of capacitance. The trim range of 43 mV up and 46 mV down at tt covers about five sigma of the input pair's share.

## Simulation notes

ngspice can fail to find the operating point of a deck that holds rx_slicer or cal_comp, with singular-matrix warnings on the varactors' internal drain and thermal nodes (drain tied to source) and node voltages that end as NaN. It happened at ff and at 0 C, and in the receiver's decks also at ss. The slicer bench therefore skips the operating point in its transients. The decks that need one carry a gigaohm from every node to ground (`.option rshunt=1e9`), and the receiver's decks also a tenfold device gmin (`gmin=1e-10`), which draw well under a nanoampere a node. A 10 ps maximum step fails in the bench's clock inverters at ff, so the transients run at 5 ps or less.

## Not run

Doubled wire loads, noise and the closed null loop with cal_engine on transistors were not run on these blocks, and this bench carries no mismatch (bench mismatch does). Decision times were not measured below 5 mV of input, the trim was not measured at every code at ss or ff, and the slicers were not run inside dq_slice or cal_slice.
