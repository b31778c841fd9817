# Write strobe path

The write strobe leaves the slice as a differential pair, DQS_t and DQS_c, made from a constant 1010 nibble. A tx_mux4 serialises the nibble with the same phases as the DQ mux, the transmit delay line dcdl moves the strobe to the centre of the DQ eye, a split makes the true and complement legs, and two tx_pod drivers drive the pads. The subcircuit strobe_write holds the mux, the delay line and the split, and strobe_drive holds the two drivers. Both are in analog/strobe_slice.sp.

## Ports

| subcircuit | port | direction | function |
|---|---|---|---|
| strobe_write | VDDTX, VSS | supply | transmit supply and ground |
| strobe_write | s0 to s3 | input | mux inputs, 1010 framed as ser8to4 launches it |
| strobe_write | ph0 to ph3 | input | the four 2 GHz transmit phases, shared with the DQ mux |
| strobe_write | tc0 to tc4, tf0 to tf3 | input | tx_delay, coarse and fine code of the delay line |
| strobe_write | serial | output | mux output, the delay line's input and the receive loopback |
| strobe_write | strobe_t, strobe_c | output | true and complement strobe into the drivers |
| strobe_drive | strobe_t, strobe_c | input | from strobe_write |
| strobe_drive | en, odt, pu0 to pu5, pd0 to pd5 | input | as tx_pod, shared by both drivers |
| strobe_drive | dqs_t, dqs_c | inout | strobe pads |

## Split

The true leg is two inverters. The complement leg is one inverter followed by an always-on pass gate, which stands in for the true leg's second gate delay so that both legs switch at the same instant. A leg whose rising and falling delays differ from the other leg's turns into a duty error of the differential strobe, so the pass gate's PMOS is sized for the rising complement edge to match the true leg's.

| device | fins | reason |
|---|---|---|
| true leg, first inverter | 2 N, 2 P | first of two inversions |
| true leg, second inverter | 4 N, 4 P | drives the tx_pod input |
| complement inverter | 4 N, 4 P | drives the complement through the pass gate |
| pass gate | 2 N, 6 P | rising complement edge as fast as the true leg's |

## Launch stimulus

Benches make the mux inputs with dunstrobe/launch.py instead of kit flip-flops. Every bench source there is a B source whose value is a sum of tanh edges, so it sets no breakpoint, and the clocks are the tanh of a sine. A source asked for a 20 to 80 % time t uses tanh edges of time constant t / (2 atanh 0.6).

A short deck at the run's corner gives the timing. It clocks the kit's DFFHQNx1 as ser8to4 launches, from the clock source through its own kit INVx2 and INVx4, next to a phase made by the same two inverters. The flop's output and a kit INVx1 driven by a smooth source each load a real tx_mux4 data pin. The launch delay runs from the phase's midpoint crossing to the flop output's.

The writer then gives each mux input a smooth source through one kit INVx1 with one wire load. d3 and d2 change a launch delay after ph0 rises and d1 and d0 a launch delay after ph2 rises, which is ph0's falling edge, each source edge leading by the inverter's own delay. A test at tt places every input within 1 ps of that instant. Nothing in the stimulus hangs on a phase, so the four phases carry equal loads.

| figure | tt | ss | ff |
|---|---|---|---|
| source to ph0, through INVx2 and INVx4 (ps) | 17.8 | 22.1 | 14.5 |
| launch delay, ph0 to a rising flop output (ps) | 47.1 | 64.7 | 35.6 |
| launch delay, ph0 to a falling flop output (ps) | 47.5 | 66.8 | 35.6 |

## Bench strobe

Bench strobe holds the strobe path alone: the launch stimulus, strobe_write and strobe_drive, 200 fF on each pad, a channel_strobe ladder on each leg and the DRAM model with its 60 ohm write termination on. A second tx_mux4 with its inputs held low stands for the DQ mux on the same phases, so the phases see the slice's load and every phase the same. bench/strobe.sp is the deck, and `python3 bench/strobe.py --corner C [--wires 2] --folder F` writes its corner, kit cells and stimulus into F, runs the deck there with `ngspice -b`, and measures what it writes. It runs the kit-flop deck first, then one run for each tx_delay code (0, 143 and 271 unless --codes says otherwise), and prints the CPU seconds of all its simulations. The driver codes are the nearest to 60 ohm at the corner's process (32 and 32 at tt, 41 and 39 at ss, 25 and 26 at ff).

The supplies rise from zero in the first 100 ps, so each run starts from the all-zero state. The strobe sends two bursts of 32 UI of 1010 with one extra 0 between them. The first burst puts its ones on d0 and d2 and the second on d1 and d3, the two framings that the write training can choose. Both drivers terminate with en low until en rises during the first burst, so the channels start from zero differential and carry no wander from a static preamble. The first 12 pulses of each burst after that are left out.

Duty error is the mean width of the one-UI high pulses less that of the one-UI low pulses, which is twice a pulse's error against one UI. It is taken at VDD/2 at the mux output and the delay line's output, and at zero differential for the split, the pads and the DRAM pad. A figure is the worst magnitude over both framings and every code.

## Results

All figures are from the schematic, bench strobe (`python3 bench/strobe.py --corner C [--wires 2] --folder F`), with analog/dcdl.sp as committed in f12db3f. The budget is 3 ps or less at the DRAM pad, at the delay line's output and at the mux output.

| figure | tt | ss | ff | tt, wires 2 | ss, wires 2 | ff, wires 2 |
|---|---|---|---|---|---|---|
| mux output, the delay line's input (ps) | 0.19 | 1.12 | 1.16 | 0.51 | 0.60 | 1.30 |
| delay line output (ps) | 4.54 | 8.63 | 2.85 | 4.34 | 8.33 | 2.67 |
| split, differential (ps) | 4.80 | 8.79 | 2.67 | 4.67 | 8.86 | 2.59 |
| pads, differential (ps) | 4.24 | 8.76 | 2.09 | 4.07 | 8.77 | 1.99 |
| DRAM pad, differential (ps) | 5.82 | 12.32 | 2.89 | 5.51 | 12.18 | 2.70 |
| mux output edge, 20 to 80 % (ps) | 5.4 | 7.5 | 4.4 | 6.1 | 8.6 | 4.7 |
| CPU, three codes (s) | 268 | 237 | 255 | 252 | 284 | 249 |

Between the delay line's output and the pads the split and drivers move the duty error by −1.2 to +1.4 ps at every corner, code and wire load run, crossed corners included. The channel multiplies the pads' error by about 1.4 at the DRAM pad, because it loses more of the strobe's fundamental than of the offset that a duty error leaves. The remaining error is the delay line's, which adds 3.4 to 7.7 ps at tt and ss and 2.1 to 4.0 ps at ff, so the DRAM pad meets the budget only at ff and ff_passives_high.

The crossed corners of the specification's ranges were run once each with wires 1 (`python3 bench/strobe.py --corner C --folder F`). They keep the driver codes of their process corner.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| mux output, the delay line's input (ps) | 0.68 | 0.59 | 1.12 | 1.15 |
| delay line output (ps) | 6.25 | 3.94 | 8.63 | 2.94 |
| split, differential (ps) | 6.75 | 4.11 | 8.80 | 2.68 |
| pads, differential (ps) | 6.17 | 3.74 | 8.76 | 2.12 |
| DRAM pad, differential (ps) | 8.34 | 5.12 | 12.22 | 2.98 |
| mux output edge, 20 to 80 % (ps) | 6.5 | 5.3 | 7.5 | 4.4 |
| CPU, three codes (s) | 250 | 250 | 244 | 241 |

## Not run

Bench strobe was not run under the mismatch run, and the lane's DQ mux carries data where the bench's idle copy holds its inputs low.
