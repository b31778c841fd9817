# Read gate duty error and the read phase spacing

The lane's read sampling edges were 97 to 142 ps apart at tt, ss and ff against 125 ps. rx_div takes both edges of the receive delay line's output, so a duty error there alternates the spacing.

## Two causes

The lane's read at ss (`python3 bench/lane.py --corner ss`, receive code 80) splits into two parts. Inside a burst the spacing alternated 118 and 132 ps, a duty error of about -6.5 ps at the delay line's output, while the differential strobe at the controller's pads alternated 123.6 and 126.4 ps. The extremes come from the first pulses of the read preamble instead. After the static low part of the preamble the long line's first differential high pulse at the controller's pads is 105.9 ps and the next low 134.8 ps, and the sampling edges follow it at 98.9 and 141.7 ps. The receive chain cannot restore that pulse, because the error is in the crossing times that reach the pads.

## Receive chain

strobe_read was run alone from the ideal 4 GHz strobe source of the receiver bench (40 ohm, 200 fF and 60 ohm on each pad), with gate and rstb high and receive code 80, from zero with the supply ramping. The table gives each node's duty error as high time less half the period at VDD/2. The read gate's output is inverted, so its figure has the opposite sign to the squarer's when the gate adds nothing.

| node, ss | 2-fin gate, 2-fin inverter (ps) | 4-fin gate stack, 6-fin P inverter (ps) |
|---|---|---|
| rx_gain output, differential | 0.33 | 0.33 |
| rx_squarer output | -2.21 | -2.12 |
| read gate output | 4.34 | 2.10 |
| restoring inverter output, the delay line's input | -7.92 | -1.39 |
| delay line output, rx_div's clock | -5.84 | 1.96 |
| spacing of rx_div's phases, lowest to highest (ps) | 119.6 to 130.5 | 122.6 to 127.3 |

The gate and its inverter added -5.7 ps. The gate's 2-fin stack fell in 11.4 ps against an 8.6 ps rise, and the 2-fin inverter rose in 13.7 ps against a 9.4 ps fall into the delay line's lvt select gate. The gate's stack is now 4 fins with a 3-fin pull-up, and the inverter has 4 n and 6 p fins. The inverter's edges are 7.5 and 7.4 ps at ss, and the gate and inverter add +0.6 to +0.7 ps at tt, ss and ff and +0.4 ps at ss_cold, where they added -5.5 ps before.

| corner | squarer output (ps) | the delay line's input (ps) | delay line output (ps) | spacing of rx_div's phases (ps) |
|---|---|---|---|---|
| tt | -2.02 | -1.40 | 1.11 | 123.8 to 126.1 |
| ss | -2.12 | -1.39 | 1.96 | 122.6 to 127.3 |
| ff | -0.62 | 0.02 | 2.09 | 122.9 to 127.1 |
| ss_cold | -3.85 | -3.47 | -0.44 | 124.6 to 125.4 |

The delay line adds +2.1 to +3.4 ps of its own, so with balanced edges at its input the spacing is set by the squarer's -0.6 to -3.9 ps and the line's share, which partly cancel. Sizing the squarer's output inverter to null its -2.1 ps (5 p fins) raised the delay line's output to +4.6 ps at ss, so it was not kept. The squarer stays within its 3 ps budget at tt, ss and ff, and misses it at ss_cold as the design note "rx_squarer duty error at ss and 0 C" describes.

Widening the gate's stack had broken the read deck's operating point before (the design note "Lane read deck without an operating point"). The read deck and this run both start from zero, so no operating point is solved.

## Lane at ss

`python3 bench/lane.py --corner ss` with the new gate (receive code 88 from training) gave read sampling edges 104.9 to 134.5 ps apart, against 97.2 to 141.9 ps before, a read margin of 22.9 ps against 18.6 ps, and no read error in 128 bits. From the fifth edge of each burst on, the spacing stays within 122.0 to 127.8 ps and alternates 123.4 and 126.6 ps on average, which is the DRAM strobe's own alternation at the controller's pads (123.6 and 126.4 ps). The first interval of each burst (104.9 and 106.4 ps) follows the preamble's first pulse at the pads (105.9 ps), so the spacing cannot reach 115 to 135 ps at its lowest while the figure counts the preamble's first pulse. At tt (`python3 bench/lane.py --corner tt`, receive code 172) the edges were 102.1 to 136.2 ps apart against 97.1 to 141.7 ps before, with a read margin of 27.0 ps and no read error. From the fifth edge on they stayed within 120.4 to 128.4 ps, and the first interval again followed the preamble's first pulse at the pads (105.9 ps). ff was not run in the lane.
