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

The true leg is two inverters. The complement leg is an always-on pass gate followed by one inverter, so the pass gate stands in for the true leg's first gate delay. Both legs end in the same 4-fin inverter into the same tx_pod input, so each driver sees the same edge in each direction, and the two output inverters' difference between rise and fall cancels in the differential strobe. The pass gate has the devices of the true leg's first inverter, so its rise and fall move with that inverter's over the corners. The split moves the duty error by 0.25 ps or less at tt, ss and ff on either profile (the design note "Write strobe split balance and the short profile's duty error").

| device | fins | reason |
|---|---|---|
| true leg, first inverter | 2 N, 2 P | first of two inversions |
| true leg, second inverter | 4 N, 4 P | drives the tx_pod input |
| complement pass gate | 2 N, 2 P | the true leg's first inverter's devices |
| complement inverter | 4 N, 4 P | the true leg's second inverter |

## Launch stimulus

Benches make the mux inputs with dunstrobe/launch.py instead of kit flip-flops. Every bench source there is a B source whose value is a sum of tanh edges, so it sets no breakpoint, and the clocks are the tanh of a sine. A source asked for a 20 to 80 % time t uses tanh edges of time constant t / (2 atanh 0.6).

A short deck at the run's corner gives the timing. It clocks the kit's DFFHQNx1 as ser8to4 launches, from the clock source through its own kit INVx2 and INVx4, next to a phase made by the same two inverters. The flop's output and a kit INVx1 driven by a smooth source each load a real tx_mux4 data pin. The launch delay runs from the phase's midpoint crossing to the flop output's.

The writer then gives each mux input a smooth source through one kit INVx1 with one wire load. d3 and d2 change a launch delay after ph0 rises and d1 and d0 a launch delay after ph2 rises, which is ph0's falling edge, each source edge leading by the inverter's own delay. A test at tt places every input within 1 ps of that instant. Nothing in the stimulus hangs on a phase, so the four phases carry equal loads.

| figure | tt | ss | ff |
|---|---|---|---|
| source to ph0, through INVx2 and INVx4 (ps) | 17.8 | 22.1 | 14.5 |

Bench strobe prints this delay as phase_delay_ps, and the launch delays as launch_rise_ps and launch_fall_ps. The figure above and the launch delays in tx_mux4's section of the write driver datasheet, which are the earliest data change at which the documented write eyes hold, come from its runs at commit 7dbac78.

## Bench strobe

Bench strobe holds the strobe path alone: the launch stimulus, strobe_write and strobe_drive, 200 fF on each pad, a channel ladder on each leg and the DRAM model. A second tx_mux4 with its inputs held low stands for the DQ mux on the same phases, so the phases see the slice's load and every phase the same. bench/strobe.sp is the deck, and `python3 bench/strobe.py --corner C [--wires 2] --folder F` writes its corner, kit cells and stimulus into F, runs the deck there with `ngspice -b`, and measures what it writes. It runs the kit-flop deck first, then one run for each tx_delay code (0, 143 and 271 unless --codes says otherwise), and prints the CPU seconds of all its simulations.

`--profile long` (the default) and `--profile short` choose the channel, the DRAM's write termination and the driver codes. The script writes the channels and the termination into profile.spi beside the stimulus.

| profile | channel on each leg | DRAM write termination | driver codes, tt / ss / ff |
|---|---|---|---|
| long | channel_strobe (40 mm) | 60 ohm | 32 and 32 / 41 and 39 / 25 and 26, the nearest to 60 ohm |
| short | channel_short (3 mm) | off | 16 and 16 / 20 and 20 / 13 and 13, near 120 ohm as the lane trains them |

The supplies rise from zero in the first 100 ps, so each run starts from the all-zero state. The strobe sends two bursts of 32 UI of 1010 with one extra 0 between them. The first burst puts its ones on d0 and d2 and the second on d1 and d3, the two framings that the write training can choose. Both drivers terminate with en low until en rises during the first burst, so the channels start from zero differential and carry no wander from a static preamble. The first 12 pulses of each burst after that are left out.

Duty error is half the mean width of the one-UI high pulses less that of the one-UI low pulses, which is the high time less half the period, as the lane and bench dcdl give it. It is taken at VDD/2 at the mux output and the delay line's output, and at zero differential for the split, the pads and the DRAM pad. A figure is the worst magnitude over both framings and every code.

## Results

All figures are from the schematic, bench strobe (`python3 bench/strobe.py --corner C --profile P --folder F`) with single wires, with the split of the section above, tx_pod as committed in 5ba4d1d and analog/dcdl.sp as committed in f12db3f. The plan's budget is 3 ps or less at the DRAM pad, at the delay line's output and at the mux output.

| figure | tt, long | ss, long | ff, long | tt, short | ss, short | ff, short |
|---|---|---|---|---|---|---|
| mux output, the delay line's input (ps) | 0.09 | 0.56 | 0.56 | 0.09 | 0.56 | 0.58 |
| delay line output (ps) | 1.92 | 3.37 | 1.23 | 1.94 | 3.37 | 1.20 |
| split, differential (ps) | 1.94 | 3.12 | 1.24 | 1.96 | 3.12 | 1.22 |
| pads, differential (ps) | 1.78 | 2.92 | 1.14 | 4.15 | 6.83 | 2.59 |
| DRAM pad, differential (ps) | 2.40 | 3.87 | 1.55 | 3.03 | 5.12 | 1.90 |
| mux output edge, 20 to 80 % (ps) | 5.4 | 7.5 | 4.4 | 5.4 | 7.5 | 4.4 |
| CPU, three codes (s) | 260 | 282 | 257 | 253 | 253 | 289 |

The split moves the duty error by -0.25 to +0.02 ps from the delay line's output at every corner and profile. The channels multiply the split's error by about 1.25 at the DRAM pad on the long profile and by 1.55 to 1.65 on the short one, because the short profile's 120 ohm pads do not settle within a UI and the long line loses more of the strobe's fundamental than of the offset that a duty error leaves. The remaining error is the delay line's own, 2.0 ps at tt, 2.8 ps at ss and 1.8 ps at ff at its output in this path less the mux's signed share, so the DRAM pad meets the budget at tt and ff on the long profile and at ff on the short one, and misses it at ss on both profiles (3.87 and 5.12 ps) and at tt on the short profile (3.03 ps). The design note "Write strobe split balance and the short profile's duty error" gives the split by stage and the lane's figures at ss.

At ss_cold on the short profile, tx_delay code 0 only (`python3 bench/strobe.py --corner ss_cold --profile short --codes 0 --folder F`), run once, the mux output reads 0.34 ps, the delay line's output 2.66 ps, the split 2.53 ps, the pads 5.37 ps and the DRAM pad 3.93 ps.

## Not run

With the current split, bench strobe was not run with wires 2, nor at ff_hot_low, ss_passives_low and ff_passives_high, nor at ss_cold on the long profile or at more than one code. It was not run under the mismatch run, and the lane's DQ mux carries data where the bench's idle copy holds its inputs low. The lane was run with this split at ss and tt only.
