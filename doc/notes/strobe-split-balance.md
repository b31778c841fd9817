# Write strobe split balance and the short profile's duty error

After tx_pod's unterminated falling edge was brought level with its rising edge, the lane at ss measured the write strobe's differential duty error at the DRAM pad as +7.7 ps on the short profile and +5.9 ps on the long profile, as high time less half the period. The delay line's output carried +3.9 ps. Taken alone at its own mid level, DQS_t read +4.0 ps and DQS_c -11.6 ps, which looked like a complement leg that loses 8 ps of high time.

## Where the error is made

Bench strobe's short profile (`python3 bench/strobe.py --corner C --profile short --codes 0 --folder F`) reproduced the lane. The table gives the differential error at each point of the path at code 0, as high time less half the period, and the edges of the split's two outputs. The delay line's output is single-ended at VDD/2.

| run, ss | delay line output (ps) | split (ps) | pads (ps) | DRAM pad (ps) | DRAM over delay line | strobe_t edge, rise / fall (ps) | strobe_c edge, rise / fall (ps) |
|---|---|---|---|---|---|---|---|
| short profile, inverter and pass gate | 3.68 | 4.39 | 10.67 | 7.60 | 2.06 | 8.1 / 7.0 | 16.3 / 15.7 |
| long profile, inverter and pass gate | 3.68 | 4.39 | 4.46 | 6.09 | 1.65 | 8.1 / 7.0 | 16.3 / 15.7 |
| short profile, complement as the supply less strobe_t | 3.91 | 4.63 | 9.46 | 6.79 | 1.74 | 8.0 / 6.9 | 7.0 / 7.9 |

The last row replaces the complement leg with a behavioural source that gives exactly the supply less strobe_t. It is a diagnostic only and shows what the path does with a complement that adds nothing. The short profile's pads do not settle within a UI (120 ohm into the pads and an unterminated line), so they turn a duty error at the drivers' inputs into about twice as much at the pads and 1.7 times as much at the DRAM pad. The long profile's lossy line gives about 1.25 to 1.4 times from the split to the DRAM pad. Most of the 7.6 ps is therefore the delay line's own error multiplied by the channel, and the split added about 1.2 ps at the DRAM pad (7.60 ps against 1.74 times 3.68 ps).

The single-ended figures mislead. Each leg's pad on the short profile idles at a level set by the pattern's history, and tx_pod's own difference between its rising and falling delays is the same on both legs. It shifts both legs' single-ended duty the same way and cancels in the differential.

The split's share came from the complement leg's edges. Its inverter drove the tx_pod input through the pass gate, so strobe_c took 16 ps from 20 to 80 % against 7 to 8 ps on strobe_t, and tx_pod's input buffer turned the slower edges into different rising and falling delays (5 ps longer than the true leg's at ss, 3.7 ps apart against 2.2 ps on the true leg).

## Fix

The pass gate now comes first in the complement leg and the inverter last. Both legs end in the same 4-fin inverter into the same tx_pod input, so each driver sees the same edge in each direction and the output inverters' rise and fall difference cancels in the differential. What remains is the true leg's first inverter against the pass gate, which is drawn with the same 2 fins on each side so that its rise and fall move with the inverter's over the corners.

| run, code 0 | delay line output (ps) | split (ps) | pads (ps) | DRAM pad (ps) | DRAM over delay line |
|---|---|---|---|---|---|
| ss, short | 3.04 | 3.12 | 6.83 | 5.12 | 1.68 |
| tt, short | 1.76 | 1.96 | 4.15 | 3.03 | 1.72 |
| tt, long | 1.73 | 1.94 | 1.78 | 2.40 | 1.38 |
| ff, short | 1.03 | 1.22 | 2.59 | 1.90 | 1.84 |
| ff, long | 1.05 | 1.24 | 1.14 | 1.55 | 1.47 |

The split now adds 0.1 to 0.2 ps at its output, and strobe_c's edges are within 1 ps of strobe_t's. The delay line's output error also fell by 0.3 to 0.6 ps, because the pass gate and the output inverter load it differently from the old 4-fin inverter.

## Tried and not kept

- A 4-fin NMOS and 8-fin PMOS pass gate after the inverter slowed strobe_c's rise to 19.8 ps and gave 9.7 ps at the DRAM pad (ss, short).
- Cross-coupled 1-fin inverters between strobe_t and strobe_c gave 8.5 ps.
- With the pass gate kept after it, a complement inverter of 6 n and 8 p fins gave 3.0 ps at the DRAM pad at ss on the short profile, and one of 4 n and 6 p fins gave 2.2 ps. They made the complement's rising output 1.1 and 2.1 ps faster than its falling one, which cancels the delay line's error at one corner instead of removing the split's own, so neither was kept.

## Lane at ss

`python3 bench/lane.py --corner ss` on the same trained codes (tx_delay 66) gave the figures below, before and after the change. The short profile's duty error is not printed by the lane. It was measured from the lane's short-profile waveforms with the same duty function as write_strobe_duty_ps.

| figure, ss | inverter and pass gate | pass gate and inverter |
|---|---|---|
| write_strobe_duty_ps, long profile (ps) | 5.87 | 3.52 |
| duty error at the DRAM pad, short profile (ps) | 7.71 | 5.37 |
| crossings at the DRAM pad, short profile (ps) | 117.3 and 132.7 | 119.7 and 130.3 |
| delay line output, long and short write (ps) | 4.18 and 3.93 | 3.48 and 3.32 |
| write_eye_ui | 0.7504 | 0.7384 |
| short_eye_ui | 0.5430 | 0.5722 |
| short_agree_height_pct and short_agree_width_pct | 16.17 and 15.78 | 12.88 and 9.87 |

The long write eye narrowed by 0.012 UI while its strobe's alternation fell from 5.9 to 3.5 ps. Its centre moved from 0.176 to 0.166 UI of the strobe instants, and the cause was not analysed further.

At tt with the new split, `python3 bench/lane.py --corner tt` gave write_strobe_duty_ps of 1.67 ps on the long profile and 2.91 ps on the short profile (measured as above), with the delay line's output at 1.80 and 1.95 ps, write_eye_ui 0.7449, short_eye_ui 0.6239 and short_agree_width_pct 3.90. ff was not run in the lane.

## What remains

The DRAM pad's error is now the delay line's output error times the channel's factor. At ss the delay line's output carries 3.0 ps, of which 0.3 ps comes from the mux and 2.7 ps from the line itself in the strobe path (the delay line's datasheet gives 1.9 ps at ss from bench dcdl, whose input edge and output load differ). With 1.7 times on the short profile, the DRAM pad meets 3 ps only if the delay line's output stays under about 1.7 ps, so the plan's 3 ps for the delay line does not leave the DRAM pad within 3 ps on the short profile.
