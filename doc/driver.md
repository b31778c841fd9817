# Write driver

Each DQ and the strobe are written by a 4:1 multiplexer, tx_mux4, that drives a pseudo-open-drain driver, tx_pod. Both are schematics of regular-threshold FinFETs at 20 nm length with junction areas from their fin counts and a wire load on every local net. The strobe uses the same tx_mux4 with its inputs held at 1010 (d0 and d2 high), so its edges leave the multiplexer with the same timing as the data edges.

## tx_mux4

Input d_i passes to out while ph_i and ph_(i+3) are both high. That is the 125 ps window from the rising edge of ph_i to the rising edge of ph_(i+1), so the bits leave in the order d0, d1, d2, d3. Each window is a NAND3 of d_i, ph_i and ph_(i+3), and a NAND4 merges the four windows before two inverters drive out. The output is not inverted.

The NAND4 pull-down is built as four stacks in parallel, each with the inputs in a rotated order, so every window sees the same stack position and the same delay. In each NAND3 the window-opening phase sits next to the output and the data input at the rail, because the data settle at least 125 ps before their window opens. A rising data edge is timed by a NAND3 stack at the rising edge of ph_(i+1), and a falling data edge by a NAND3 pull-up at the falling edge of ph_(i+3). The NAND4 and the middle device of each NAND3 stack set the duty error. Each NAND4 stack device has 4 fins, so the stack's own capacitance outweighs the wire loads of its three inner nodes and doubling the wires moves the duty error by under 0.7 ps. The 6-fin NAND4 pull-ups balance those stacks, and the 6-fin middle device trims the error near zero with four equally loaded phases that reach the mux through kit inverters. A phase distribution with other edge rates or unequal loads needs these sizes checked.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V and ground |
| d0, d1, d2, d3 | input | full-swing CMOS data, with d3 and d2 changing after the rising edge of ph0 and d1 and d0 after its falling edge, each no sooner than the launch delay of the table below |
| ph0, ph1, ph2, ph3 | input | 2 GHz phases with 50 % duty, ph_i rising at i times 125 ps |
| out | output | serial data at 8 Gb/s into the tx_pod input (10 fins) |

The edge of ph0 that starts a data change also closes a window, d3's on its rise (ph2's fall) and d1's on its fall, so the mux has a hold time there. The documented write eyes hold with each input changing one launch delay of the kit DFFHQNx1 after its phase edge, as the benches launch them (the write strobe path's section Launch stimulus). A change sooner after the edge, while the closing phase is still switching, moves the end of d3's or d1's bit and narrows the write eye. No bench launches the data sooner, so no eye is given for an earlier change.

| earliest change after the phase edge (ps) | tt | ss | ff |
|---|---|---|---|
| rising input | 47.1 | 64.7 | 35.6 |
| falling input | 47.5 | 66.8 | 35.6 |

The launch delays are pre-layout figures of the kit-flop deck, the kit's DFFHQNx1 netlist on the tx_mux4 schematic, from ph0's midpoint crossing to the flop output's with the output on a tx_mux4 data pin, printed as launch_rise_ps and launch_fall_ps by bench strobe at each corner at commit 7dbac78 (`python3 bench/strobe.py --corner C --codes 0` at tt and ff, `--codes 127,128,255,256` at ss). The benches take the same delay from ph2's rise, which is ph0's fall, for d1 and d0, since their flops take ph2 as clock.

| group | devices | fins each | reason |
|---|---|---|---|
| window select, per window | 3 series NMOS, 3 parallel PMOS | 7, 6 and 7 N from the output, 3 P | zero duty error |
| merge | 4 PMOS, 16 NMOS in four rotated stacks | 6 P, 4 N | equal delay for every window, little change with wire load |
| output buffer | two inverters | 2 N 3 P, then 4 N 6 P | drives the tx_pod input well inside 25 ps |

## tx_pod

The driver has two binary-weighted banks of six bits. A pull-up bit b holds 2^b unit legs, each a PMOS of 16 fins from VDD in series with 1330 ohm (times rscale) to the pad. A pull-down bit b holds 2^b unit legs, each an NMOS of 12 fins to ground in series with 1360 ohm. A bit's legs are drawn as one device of 2^b times the unit fins and one resistor of the unit value over 2^b, with the resistor at the pad. A code bit at 1 turns its legs on, so the impedance falls as the code rises and is close to the unit leg's impedance divided by the code.

The series resistor carries about 70 % of a unit leg's impedance at tt. It spreads only by rscale (1.15 at ss, 0.85 at ff), so the leg's spread from tt to ss falls from 1.5 for a bare PMOS to 1.28. That places 60 ohm at code 32 at tt while code 63 stays under 40 ohm at ss. The leg conductance ratio from ss to ff, from the code 1 sweep, is 1.59 for the pull-up and 1.51 for the pull-down, so 60 ohm falls at code 25 or 26 at ff with a step under 4 %.

The pre-driver buffers din by two inverters into one request gate for each bank. The pull-up request is a NAND2 of data and en, followed by an inverter that drives six NAND2 gates, one per bit, whose second input is the code bit. The pull-down request is an AOI22 that asks for the pull-down bank when en is high and din is low, or when en is low and odt is high, followed by an inverter that drives six NOR2 gates with the inverted code bit. The per-bit gates are scaled with the bit weight (4 N and 3 P fins a unit leg for the pull-up, 6 P and 3 N for the pull-down). Both paths have the same number of stages. A falling pad edge turns its legs on through two PMOS stacks, the AOI22's data and drive devices and each NOR2, where a rising edge uses NMOS stacks, so those PMOS are wider (32 fins in the AOI22, 6 a unit leg in the NOR2). With narrower stacks the unterminated short route fell 7 to 8 ps behind its rise at every corner, as the design note "Late falling edge on the short profile" records.

| en | odt | din | pull-up bank | pull-down bank | use |
|---|---|---|---|---|---|
| 1 | any | 1 | on, code pu | off | drive high |
| 1 | any | 0 | off | on, code pd | drive low |
| 0 | 1 | any | off | on, code pd | termination to ground |
| 0 | 0 | any | off | off | high impedance |

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | VDDQ, which is VDD, and ground |
| din | input | serial data from tx_mux4, full-swing CMOS, 10 fins of gate |
| en | input | static, high while the driver drives |
| odt | input | static, high for termination while en is low |
| pu0 to pu5 | input | static pull-up code, pu0 the least significant bit, 1 turns a bit on |
| pd0 to pd5 | input | static pull-down code, pd0 the least significant bit, 1 turns a bit on |
| pad | inout | to the pad capacitance and the channel |

## Schematic

```
tx_mux4
  d0 ph0 ph3 -> NAND3 -> select0 --+
  d1 ph1 ph0 -> NAND3 -> select1 --+--> NAND4 (four rotated stacks) -> merged -> INV -> INV -> out
  d2 ph2 ph1 -> NAND3 -> select2 --+
  d3 ph3 ph2 -> NAND3 -> select3 --+

tx_pod
  din -> INV -> INV -> data
  data, en           -> NAND2 -> up_b -> INV -> up     -> NAND2 (up, pu_b)          -> PMOS 16 x 2^b fins -> 1330/2^b ohm -> pad
  data, en, en_b, odt_b -> AOI22 -> down -> INV -> down_b -> NOR2 (down_b, not pd_b) -> NMOS 12 x 2^b fins -> 1360/2^b ohm -> pad
```

## Measured figures

The figures come from `python3 bench/driver.py --corner NAME` on the schematics with wires at 1, run once at each corner with ngspice-45. The bench is a testbench of both blocks together. The launch stimulus of the write strobe path's datasheet section sends a PRBS7 into the data tx_mux4 as ser8to4 does, with d3 and d2 changing a kit flop's launch delay after ph0 rises and d1 and d0 after it falls, each through a kit INVx1. The phases come from smooth 20 ps sources through a kit INVx2 and INVx4 each and carry equal loads. The supplies rise from zero in the first 100 ps of each transient. A second tx_mux4 at 1010 makes the strobe, whose complement driver takes its input through a kit INVx1.

The impedance is the large-signal ratio (rail - VDDQ/2) / I with the pad held at VDDQ/2 by a source, for every code from 1 to 63. The transients use the codes nearest 60 ohm on the long profile and nearest 120 ohm on the short profile. On the long profile each pad drives 200 fF, channel_strobe, 200 fF and 60 ohm to ground at the far end. On the short profile the data pad drives 200 fF, channel_short and an open 200 fF, and the strobe pads drive 200 fF in parallel with 50 ohm, the incident load of a 50 ohm line. Edges are 20 to 80 %. The mux edges span 0 V to VDD, the settling edge spans 0 V to VDD, and the pad and launch edges span 0 V to the launched level VDD x 50 / (50 + R), with R the pull-up impedance at the code used. Duty error is the mean width of one-UI high pulses less that of one-UI low pulses, at VDD/2 for the mux and at half the launched level for the pad, which is twice the deviation of either pulse from one UI. Energy is taken from the supplies of the blocks over 68 UI of PRBS7 and includes the termination current. It does not include the bench's flops and phase inverters, nor the delay line on the strobe.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| pull-up, code 63 (ohm) | 30.0 | 38.6 | 24.2 | 40 or less at ss |
| pull-down, code 63 (ohm) | 30.2 | 37.4 | 24.9 | 40 or less at ss |
| pull-up, code 32 (ohm) | 59.1 | 75.9 | 47.7 | about 60 at tt |
| pull-down, code 32 (ohm) | 59.4 | 73.6 | 48.9 | about 60 at tt |
| pull-up, code 1 (ohm) | 1892 | 2426 | 1527 | 240 reachable at ff |
| pull-down, code 1 (ohm) | 1902 | 2360 | 1566 | 240 reachable at ff |
| pull-up code nearest 60 ohm | 32 | 41 | 25 |  |
| pull-down code nearest 60 ohm | 32 | 39 | 26 |  |
| pull-up code nearest 120 ohm | 16 | 20 | 13 |  |
| pull-down code nearest 120 ohm | 16 | 20 | 13 |  |
| pull-up code nearest 240 ohm | 8 | 10 | 6 |  |
| pull-down code nearest 240 ohm | 8 | 10 | 7 |  |
| pull-up at its code nearest 240 ohm (ohm) | 236.5 | 243.0 | 254.5 | 240 reachable at ff |
| pull-down at its code nearest 240 ohm (ohm) | 237.7 | 235.6 | 223.8 | 240 reachable at ff |
| pull-up step at the 60 ohm code (%) | 3.03 | 2.38 | 3.85 |  |
| pull-down step at the 60 ohm code (%) | 3.03 | 2.50 | 3.70 |  |
| codes whose impedance does not fall, both banks | 0 | 0 | 0 | 0 |
| termination, en low, odt high, code 63 (ohm) | 30.2 | 37.4 | 24.9 |  |
| pad leakage at high impedance (uA) | 0.0054 | 0.24 | 5.1e-05 |  |
| mux edge, 20 to 80 % (ps) | 6.5 | 9.1 | 5.1 | 25 or less |
| mux duty error, strobe (ps) | 0.09 | 1.38 | 0.84 | 3 or less |
| mux duty error, data (ps) | 0.21 | 1.12 | 1.13 | 3 or less |
| pad edge, long profile (ps) | 16.4 | 17.0 | 16.5 |  |
| launch edge, short profile (ps) | 17.0 | 19.8 | 15.9 | 20 or less at ss |
| settling edge, short profile (ps) | 168 | 172 | 170 |  |
| pad duty error, short profile (ps) | 7.37 | 10.23 | 5.71 |  |
| energy, data path (pJ/bit) | 0.260 | 0.235 | 0.284 |  |
| energy, strobe mux and both drivers (pJ/UI) | 0.632 | 0.568 | 0.692 |  |
| write energy, data plus one eighth of strobe (pJ/bit) | 0.339 | 0.306 | 0.371 | 0.39 at tt, limit 1.2 |
| CPU of the bench's simulations (s) | 100 | 97 | 92 |  |

The crossed corners of the specification's ranges were run once each with wires 1 (`python3 bench/driver.py --corner C --folder F`), with the pre-driver as it was before its falling-edge PMOS were widened. They were not run again after that change, which moves the edges and the energy but no impedance.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| pull-up, code 63 (ohm) | 36.0 | 26.4 | 32.9 | 30.4 |
| pull-down, code 63 (ohm) | 35.7 | 26.6 | 31.6 | 31.2 |
| pull-up code nearest 240 ohm | 9 | 7 | 9 | 8 |
| pull-up at that code (ohm) | 251.9 | 237.6 | 230.6 | 239.5 |
| pull-down code nearest 240 ohm | 9 | 7 | 8 | 8 |
| pull-down at that code (ohm) | 249.8 | 239.2 | 249.2 | 245.5 |
| launch edge, short profile (ps) | 18.5 | 17.4 | 22.1 | 15.2 |
| pad edge, long profile (ps) | 18.4 | 17.2 | 18.8 | 16.5 |
| mux edge, 20 to 80 % (ps) | 7.9 | 6.3 | 9.1 | 5.1 |
| mux duty error, strobe (ps) | 0.97 | 0.36 | 1.38 | 0.84 |
| mux duty error, data (ps) | 0.62 | 0.59 | 1.12 | 1.13 |
| write energy, data plus one eighth of strobe (pJ/bit) | 0.299 | 0.304 | 0.299 | 0.379 |
| CPU of the bench's simulations (s) | 102 | 93 | 93 | 92 |

## Limits and runs not made

The short-profile launch edge is 19.7 ps at ss, inside the budget of 20 ps by less than half a picosecond, and about 10 ps of it is the pad's 200 fF behind the driver in parallel with the 50 ohm line. The settling edge of the short profile into channel_short is near 170 ps at every corner, because the driver at 120 ohm charges about 0.8 pF of pads and line. No driver can meet 20 ps on that measure, so the budget is read here as the launched edge.

At the 120 ohm code the pad duty error is 10.23 ps at ss, with the high pulse the shorter. The bench takes it on the strobe pad into 200 fF and 50 ohm, the incident load of the line, at half the launched level, where the pad starts to fall as soon as the pull-up releases. The pre-driver is sized instead for the DRAM pad at mid-swing on both routes, where the lane's data crossings after the change agree with the model's on rising and falling edges alike (the design note "Late falling edge on the short profile"). Before the change the figure was 6.11 ps at ss and the unterminated short route's fall came 7 ps late at the DRAM pad.

At ff 240 ohm falls between codes 6 and 7 of each bank, and the nearest code is within 6.8 % of it.

At ss_passives_low the short-profile launch edge is 22.1 ps at the 120 ohm code of 17, over the budget of 20 ps, and the pad duty error there is 10.1 ps. With the leg resistors at 0.85 of their value, 120 ohm takes fewer legs, so the FinFETs carry a larger share of the impedance and turn on more slowly. The budget is set at ss, where the edge is 19.7 ps, and the design note "Short-profile launch edge with low passives" gives the next attempt.

The bench was not run with wires at 2, under the mismatch run, on channel_long with its aggressors or in the lane. The strobe share of the energy leaves out the delay line.
